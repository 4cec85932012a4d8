"""The agreement deck's search, run in ngspice against ideal comparators with known levels."""

import re
import subprocess

import pytest

LSB = 0.0375


def search_deck(levels):
    deck = open("benches/agreement.sp").read()
    control = deck[deck.index(".control"):]
    params = re.findall(r"^\.(?:param|csparam) .*$", deck, flags=re.M)
    comparators = "".join(f"bt{k} t{k} 0 v={{lev{k} > {level} ? vdd : 0}}\n" for k, level in enumerate(levels, 1))
    return "search against ideal comparators\n.param vdd=1.2 fclk=2e8 vrefp=0.4 vrefn=0.1 vcm=0.25\n" + "\n".join(params) + "\n" + comparators + control


def run_search(tmp_path, levels):
    (tmp_path / "search.sp").write_text(search_deck(levels))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {int(k): float(v) for k, v in re.findall(r"^level (\d+) (\S+)$", done.stdout, flags=re.M)}
    return done, found


def ideal(k):
    return (k - 8) * LSB


def test_search_finds_levels_inside_and_outside_its_first_window(tmp_path):
    shift = {2: 0.11 * LSB, 6: -0.05 * LSB, 9: 0.5 * LSB, 14: -0.62 * LSB}
    levels = [ideal(k) + shift.get(k, 0.0) for k in range(1, 16)]
    done, found = run_search(tmp_path, levels)
    assert done.returncode == 0, done.stdout[-2000:]
    assert sorted(found) == list(range(1, 16))
    for k in range(1, 16):
        assert found[k] == pytest.approx(levels[k - 1], abs=0.015 * LSB)
    assert "widening" in done.stdout


def test_search_fails_when_a_level_lies_beyond_its_widest_window(tmp_path):
    levels = [ideal(k) for k in range(1, 16)]
    levels[8] += 0.9 * LSB
    done, found = run_search(tmp_path, levels)
    assert done.returncode != 0
    assert not found
    assert "not bracketed" in done.stdout
