"""The linearity deck's search, run in ngspice against ideal comparators with known levels."""

import pytest

from ideal_comparators import LSB, ideal, run_search

DECK = open("benches/linearity.sp").read()


def test_search_finds_levels_inside_and_outside_its_first_window(tmp_path):
    shift = {5: 0.8 * LSB, 9: 2.1 * LSB, 12: -1.3 * LSB, 3: 0.3 * LSB}
    levels = [ideal(k) + shift.get(k, 0.0) for k in range(1, 16)]
    done, found = run_search(tmp_path, DECK, levels)
    assert done.returncode == 0, done.stdout[-2000:]
    assert sorted(found) == list(range(1, 16))
    for k in range(1, 16):
        assert found[k] == pytest.approx(levels[k - 1], abs=0.03 * LSB)
    assert "widening" in done.stdout


def test_search_fails_when_a_level_lies_beyond_its_widest_window(tmp_path):
    levels = [ideal(k) for k in range(1, 16)]
    levels[8] += 5.3 * LSB
    done, found = run_search(tmp_path, DECK, levels)
    assert done.returncode != 0
    assert not found
    assert "not bracketed" in done.stdout


def test_search_fails_when_every_latch_sticks_at_zero(tmp_path):
    done, found = run_search(tmp_path, DECK, [10.0] * 15)
    assert done.returncode != 0
    assert not found
