import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from bench_cost import run_minutes, runs_in_signoff

LIMITS = {
    "corner": [{"name": "typ"}, {"name": "slow"}, {"name": "fast"}],
    "spec": [
        {"name": "function_typ", "figure": "function.code_errors", "corners": ["typ"]},
        {"name": "function", "figure": "function.code_errors"},
        {"name": "dnl", "figure": "linearity.dnl_lsb", "samples": 3},
        {"name": "inl", "figure": "linearity.inl_lsb", "samples": 3},
        {"name": "dnl_300", "figure": "linearity.dnl_lsb", "corners": ["typ"], "at": {"fclk": 3.0e8}},
    ],
}


def test_rows_on_one_bench_share_their_runs():
    runs, _ = runs_in_signoff({}, LIMITS)
    assert runs == {"function": 3, "linearity": 10}


def test_a_fault_reruns_its_row_at_the_row_corners():
    config = {"fault": [{"fails": "spec:function_typ"}, {"fails": "spec:function"}, {"fails": "lvs"}]}
    _, faults = runs_in_signoff(config, LIMITS)
    assert faults == {"function": 4}


def test_a_fault_on_an_unknown_row_fails():
    with pytest.raises(StopIteration):
        runs_in_signoff({"fault": [{"fails": "spec:nothing"}]}, LIMITS)


def make_run(folder, start, end, command="run.log.cmd"):
    folder.mkdir(parents=True)
    (folder / command).write_text("ngspice")
    (folder / "run.log").write_text("done")
    os.utime(folder / command, (start, start))
    os.utime(folder / "run.log", (end, end))


def test_run_minutes_known_answer_with_a_fault_apart(tmp_path):
    make_run(tmp_path / "flash4/spec/function/typ", 1000, 1120)
    make_run(tmp_path / "flash4/spec/function/slow", 1000, 1180)
    make_run(tmp_path / "flash4/faults/sampler/run/spec/function/typ", 2000, 2060)
    make_run(tmp_path / "flash4/spec/enob/typ", 3000, 3030, command="command.log.cmd")
    found = run_minutes(tmp_path)
    assert found[("flash4", "function")] == (2, 300)
    assert found[("flash4", "planted fault, function")] == (1, 60)
    assert found[("flash4", "enob")] == (1, 30)


def test_run_minutes_of_an_empty_folder_fails(tmp_path):
    (tmp_path / "flash4/spec").mkdir(parents=True)
    with pytest.raises(SystemExit):
        run_minutes(tmp_path)
