"""The agreement bench's narrowed linearity search, run in ngspice against ideal comparators with known levels."""

import sys
from pathlib import Path

import pytest

from ideal_comparators import LSB, ideal, run_search

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from agreement import NARROWED, SEARCH  # noqa: E402


def narrowed():
    deck = open(SEARCH).read()
    for old, new in NARROWED.items():
        assert old in deck, old
        deck = deck.replace(old, new)
    return deck


DECK = narrowed()


def test_search_finds_levels_inside_and_outside_its_first_window(tmp_path):
    shift = {2: 0.11 * LSB, 6: -0.05 * LSB, 9: 0.5 * LSB, 14: -0.62 * LSB}
    levels = [ideal(k) + shift.get(k, 0.0) for k in range(1, 16)]
    done, found = run_search(tmp_path, DECK, levels)
    assert done.returncode == 0, done.stdout[-2000:]
    assert sorted(found) == list(range(1, 16))
    for k in range(1, 16):
        assert found[k] == pytest.approx(levels[k - 1], abs=0.015 * LSB)
    assert "widening" in done.stdout


def test_search_fails_when_a_level_lies_beyond_its_widest_window(tmp_path):
    levels = [ideal(k) for k in range(1, 16)]
    levels[8] += 0.9 * LSB
    done, found = run_search(tmp_path, DECK, levels)
    assert done.returncode != 0
    assert not found
    assert "not bracketed" in done.stdout
