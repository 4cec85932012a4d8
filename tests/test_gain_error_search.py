"""The gain_error deck's search, run in ngspice against ideal end comparators with known levels."""

import os
import re
import subprocess
import sys

import pytest

LSB = 0.0375
ENV = {"SIGNOFF_FCLK": "2e8", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": "0.4", "SIGNOFF_VREFN": "0.1"}


def search_deck(level1, level15):
    deck = open("benches/gain_error.sp").read()
    control = deck[deck.index(".control"):]
    params = re.findall(r"^\.(?:param|csparam) .*$", deck, flags=re.M)
    comparators = (
        f"bt1 t1 0 v={{lev1 > {level1} ? vdd : 0}}\n"
        f"bt15 t15 0 v={{lev15 > {level15} ? vdd : 0}}\n"
    )
    return "search against ideal comparators\n.param vdd=1.2 fclk=2e8 vrefp=0.4 vrefn=0.1 vcm=0.25\n" + "\n".join(params) + "\n" + comparators + control


def run_search(tmp_path, level1, level15):
    (tmp_path / "search.sp").write_text(search_deck(level1, level15))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    (tmp_path / "run.log").write_text(done.stdout)
    found = {int(k): float(v) for k, v in re.findall(r"^level (\d+) (\S+)$", done.stdout, flags=re.M)}
    return done, found


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **ENV)
    return subprocess.run([sys.executable, "benches/post/gain_error.py"], env=env, capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"no {name} in {output!r}")


@pytest.mark.parametrize("shift1, shift15", [(0.3, -0.4), (-0.7, 0.9)])
def test_search_finds_both_end_levels_and_the_post_their_errors(tmp_path, shift1, shift15):
    level1, level15 = (-7 + shift1) * LSB, (7 + shift15) * LSB
    done, found = run_search(tmp_path, level1, level15)
    assert done.returncode == 0, done.stdout[-2000:]
    assert found[1] == pytest.approx(level1, abs=0.01 * LSB)
    assert found[15] == pytest.approx(level15, abs=0.01 * LSB)
    assert "widening" not in done.stdout
    post = run_post(tmp_path)
    assert post.returncode == 0, post.stderr
    assert figure(post.stdout, "gain_error_lsb") == pytest.approx(shift15 - shift1, abs=0.02)
    assert figure(post.stdout, "offset_error_lsb") == pytest.approx((shift1 + shift15) / 2, abs=0.01)


def test_search_widens_to_a_level_outside_its_first_window(tmp_path):
    level1, level15 = (-7 + 2.6) * LSB, (7 - 1.4) * LSB
    done, found = run_search(tmp_path, level1, level15)
    assert done.returncode == 0, done.stdout[-2000:]
    assert "widening" in done.stdout
    assert found[1] == pytest.approx(level1, abs=0.01 * LSB)
    assert found[15] == pytest.approx(level15, abs=0.01 * LSB)


def test_search_fails_when_a_level_lies_beyond_its_widest_window(tmp_path):
    done, found = run_search(tmp_path, -7 * LSB, (7 + 5.3) * LSB)
    assert done.returncode != 0
    assert not found
    assert "not bracketed" in done.stdout
    assert run_post(tmp_path).returncode != 0


def test_search_fails_when_a_latch_sticks_at_zero(tmp_path):
    done, found = run_search(tmp_path, 10.0, 7 * LSB)
    assert done.returncode != 0
    assert not found
