import numpy as np
import pytest

from measure.transitions import staircase_levels

LSB = 0.0375


def converter(inputs, levels):
    return np.searchsorted(np.sort(levels), inputs, side="right")


def staircase(step=0.01):
    return np.arange(-7.6, 7.6 + step / 2, step) * LSB


def test_ideal_levels_within_half_a_step():
    levels = [(k - 8) * LSB for k in range(1, 16)]
    inputs = staircase()
    found = staircase_levels(inputs, converter(inputs, levels))
    assert np.max(np.abs(np.array(found) - levels)) <= 0.005 * LSB + 1e-12


def test_shifted_and_spread_levels():
    levels = [0.5 * LSB + 1.1 * (k - 8) * LSB for k in range(1, 16)]
    inputs = np.arange(-8.0, 9.0, 0.01) * LSB
    found = staircase_levels(inputs, converter(inputs, levels))
    assert found[7] == pytest.approx(0.5 * LSB, abs=0.006 * LSB)
    assert found[14] - found[0] == pytest.approx(15.4 * LSB, abs=0.011 * LSB)


def test_falling_code_is_refused():
    inputs = staircase()
    codes = converter(inputs, [(k - 8) * LSB for k in range(1, 16)])
    codes[700] -= 2
    with pytest.raises(ValueError, match="code falls"):
        staircase_levels(inputs, codes)


def test_staircase_short_of_the_top_is_refused():
    inputs = staircase()[:1200]
    with pytest.raises(ValueError, match="not 0 to 15"):
        staircase_levels(inputs, converter(inputs, [(k - 8) * LSB for k in range(1, 16)]))


def test_unequal_records_are_refused():
    with pytest.raises(ValueError):
        staircase_levels([0.0, 0.1, 0.2], [0, 15])
