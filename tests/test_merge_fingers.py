"""Finger merging of the extracted slice, on a small netlist written here."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "merge_fingers.spice")


def merged_lines():
    with open(CASE) as handle:
        lines = handle.read().split("\n")
    return merge_fingers.merge(lines, {"sg13_lv_nmos", "sg13_lv_pmos"})


def params(line):
    return dict(token.split("=") for token in line.split() if "=" in token)


def test_fingers_sum_with_flipped_diffusion():
    pair = [line for line in merged_lines() if line.startswith("X0 ")]
    assert len(pair) == 1
    found = params(pair[0])
    assert float(found["w"]) == pytest.approx(4e-6)
    assert float(found["ad"]) == pytest.approx(0.8e-12)
    assert float(found["as"]) == pytest.approx(0.4e-12)
    assert float(found["pd"]) == pytest.approx(5.2e-6)
    assert found["ng"] == "2"


def test_other_length_and_lone_devices_stay_apart():
    lines = merged_lines()
    names = [line.split()[0] for line in lines if "sg13_lv" in line]
    assert names == ["X0", "X2", "X3", "X5"]
    dummy = params(next(line for line in lines if line.startswith("X3 ")))
    assert float(dummy["as"]) == pytest.approx(3.2e-12)
    assert any(line.startswith("C0 ") for line in lines)
    assert any(line.startswith("X6 ") for line in lines)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a b c d sg13_lv_nmos w=2x l=0.13u ad=0 as=0 pd=0 ps=0",
                             "X1 a b c d sg13_lv_nmos w=2u l=0.13u ad=0 as=0 pd=0 ps=0"],
                            {"sg13_lv_nmos"})


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
