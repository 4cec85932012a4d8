"""The az_memory block deck's three searches, run in ngspice against an ideal comparator whose level moves with the previous sample."""

import re
import subprocess

import pytest


def search_deck(level, after_full, after_far, kick):
    deck = open("benches/blocks/az_memory.sp").read()
    control = deck[deck.index(".control"):]
    params = re.findall(r"^\.(?:param|csparam) .*$", deck, flags=re.M)
    shift = f"(kick > 0.5 ? {kick} : (prev > 0.1 ? {after_full} : (prev < -0.1 ? {after_far} : 0)))"
    comparator = f"bt t 0 v={{trial > {level} + {shift} ? vdd : 0}}\n"
    return "search against an ideal comparator\n.param vdd=1.2\n" + "\n".join(params) + "\n" + comparator + control


def run_search(tmp_path, level, after_full=0.0, after_far=0.0, kick=0.0):
    (tmp_path / "search.sp").write_text(search_deck(level, after_full, after_far, kick))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, flags=re.M)}
    return done, found


@pytest.mark.parametrize("after_full, after_far, kick", [(0.004, -0.009, -0.002), (-0.006, 0.003, 0.005)])
def test_memory_is_the_transition_after_full_scale_less_that_after_mid_code(tmp_path, after_full, after_far, kick):
    level = 0.2512
    done, found = run_search(tmp_path, level, after_full, after_far, kick)
    assert done.returncode == 0, done.stdout[-2000:]
    resolution = found["resolution_mv"]
    assert resolution < 0.1
    assert found["transition_mid_mv"] == pytest.approx(level * 1000, abs=resolution)
    assert found["transition_full_mv"] == pytest.approx((level + after_full) * 1000, abs=resolution)
    assert found["transition_far_mv"] == pytest.approx((level + after_far) * 1000, abs=resolution)
    assert found["az_memory_mv"] == pytest.approx(after_full * 1000, abs=2 * resolution)
    assert found["far_memory_mv"] == pytest.approx(after_far * 1000, abs=2 * resolution)
    assert found["az_memory_lsb"] == pytest.approx(after_full / 0.0375, abs=0.01)
    assert found["transition_kick_mv"] == pytest.approx((level + kick) * 1000, abs=resolution)
    assert found["kick_mv"] == pytest.approx(kick * 1000, abs=2 * resolution)
    assert found["search_runs"] == 40


def test_a_level_outside_the_first_window_is_found_by_widening(tmp_path):
    done, found = run_search(tmp_path, 0.2625 - 0.07, after_full=0.01)
    assert done.returncode == 0, done.stdout[-2000:]
    assert found["transition_mid_mv"] == pytest.approx(192.5, abs=0.1)
    assert found["transition_full_mv"] == pytest.approx(202.5, abs=0.1)
    assert found["search_runs"] > 40


def test_a_level_beyond_the_widest_window_fails(tmp_path):
    done, found = run_search(tmp_path, 0.2625 + 0.2)
    assert done.returncode != 0
    assert "not bracketed" in done.stdout
    assert "az_memory_mv" not in found
