import math

import pytest

from measure.linearity import end_point_errors, figures

LSB = 0.0375


def ideal(gain=1.0, offset=0.0):
    return [(k - 8) * LSB * gain + offset * LSB for k in range(1, 16)]


def test_ideal_levels():
    result = figures(ideal(), LSB)
    for name in ("dnl_lsb", "inl_lsb", "gain_error_lsb", "offset_error_lsb"):
        assert result[name] == pytest.approx(0, abs=1e-12)


def test_one_level_moved():
    levels = ideal()
    levels[4] += 0.25 * LSB
    result = figures(levels, LSB)
    assert result["dnl_lsb"] == pytest.approx(0.25)
    assert result["inl_lsb"] == pytest.approx(0.25)
    assert result["gain_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["offset_error_lsb"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("low, high", [(4, 10), (10, 4)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_is_picked_in_either_order(low, high, sign):
    levels = ideal()
    levels[low] += sign * 0.2 * LSB
    levels[high] -= sign * 0.35 * LSB
    result = figures(levels, LSB)
    assert result["dnl_lsb"] == pytest.approx(0.35)
    assert result["inl_lsb"] == pytest.approx(0.35)


def test_gain_error():
    result = figures(ideal(gain=1.1), LSB)
    assert result["gain_error_lsb"] == pytest.approx(1.4)
    assert result["offset_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures(ideal(gain=0.9), LSB)["gain_error_lsb"] == pytest.approx(-1.4)


def test_offset_error():
    result = figures(ideal(offset=0.3), LSB)
    assert result["offset_error_lsb"] == pytest.approx(0.3)
    assert result["gain_error_lsb"] == pytest.approx(0, abs=1e-12)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures(ideal(offset=-0.3), LSB)["offset_error_lsb"] == pytest.approx(-0.3)


def test_nonlinearity_is_in_end_point_widths():
    # with a span 10% wide, one width is 1.1 lsb
    levels = ideal(gain=1.1)
    levels[7] += 0.22 * LSB
    result = figures(levels, LSB)
    assert result["dnl_lsb"] == pytest.approx(0.2)
    assert result["inl_lsb"] == pytest.approx(0.2)


def test_six_bits():
    levels = [(k - 32) * LSB for k in range(1, 64)]
    levels[20] -= 0.1 * LSB
    assert figures(levels, LSB, bits=6)["inl_lsb"] == pytest.approx(0.1)


@pytest.mark.parametrize("levels", [
    ideal()[:14],
    ideal() + [8 * LSB],
    ideal()[:7] + [math.nan] + ideal()[8:],
    ideal()[:7] + [None] + ideal()[8:],
    [],
])
def test_wrong_count_or_value_fails(levels):
    with pytest.raises(ValueError):
        figures(levels, LSB)


def test_non_monotonic_levels_fail():
    levels = ideal()
    levels[5], levels[6] = levels[6], levels[5]
    with pytest.raises(ValueError):
        figures(levels, LSB)
    levels = ideal()
    levels[6] = levels[5]
    with pytest.raises(ValueError):
        figures(levels, LSB)


def test_bad_lsb_fails():
    for lsb in (0, -LSB, math.nan):
        with pytest.raises(ValueError):
            figures(ideal(), lsb)


def test_end_point_errors_known_answer():
    result = end_point_errors(-6.7 * LSB, 6.6 * LSB, LSB)
    assert result["gain_error_lsb"] == pytest.approx(-0.7)
    assert result["offset_error_lsb"] == pytest.approx(-0.05)
    wide = end_point_errors(-7.2 * LSB, 7.4 * LSB, LSB)
    assert wide["gain_error_lsb"] == pytest.approx(0.6)
    assert wide["offset_error_lsb"] == pytest.approx(0.1)


def test_end_point_errors_agree_with_figures():
    levels = ideal(gain=0.96, offset=0.2)
    levels[6] += 0.1 * LSB
    result = figures(levels, LSB)
    ends = end_point_errors(levels[0], levels[-1], LSB)
    assert ends["gain_error_lsb"] == pytest.approx(result["gain_error_lsb"])
    assert ends["offset_error_lsb"] == pytest.approx(result["offset_error_lsb"])
    assert ends["gain_error_lsb"] == pytest.approx(-0.56)


@pytest.mark.parametrize("first, last, lsb", [
    (7 * LSB, -7 * LSB, LSB),
    (0.1, 0.1, LSB),
    (math.nan, 7 * LSB, LSB),
    (None, 7 * LSB, LSB),
    ("x", 7 * LSB, LSB),
    (-7 * LSB, 7 * LSB, 0),
    (-7 * LSB, 7 * LSB, -LSB),
])
def test_end_point_errors_reject_swapped_or_garbled_input(first, last, lsb):
    with pytest.raises(ValueError):
        end_point_errors(first, last, lsb)
