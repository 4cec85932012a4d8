import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

from bench_cost import runs_in_signoff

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
