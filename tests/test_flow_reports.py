import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow_reports import count, flow_figures, metrics, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"
COMPLETE = CASES / "complete"
REPORTS = COMPLETE / "reports/ihp-sg13g2/encoder/base"
LOGS = COMPLETE / "logs/ihp-sg13g2/encoder/base"


def test_figures_of_a_complete_run():
    found = flow_figures(COMPLETE)
    assert found["setup_slack_ns"] == pytest.approx(0.6159)
    assert found["hold_slack_ns"] == pytest.approx(0.4808)
    assert found["setup_slack_300_ns"] == pytest.approx(-0.1887)
    assert found["rclk_setup_slack_ns"] == pytest.approx(2.4783)
    assert found["rclk_setup_slack_300_ns"] == pytest.approx(-0.1887)
    assert found["area_um2"] == pytest.approx(2625.54)
    assert found["cell_area_um2"] == pytest.approx(841.882)
    assert found["cell_count"] == 73


def test_route_violations_add_drc_and_antenna():
    assert flow_figures(COMPLETE)["route_violations"] == 2 + 3


@pytest.mark.parametrize("name", ["setup_worst_first.rpt", "setup_worst_last.rpt"])
def test_least_slack_in_either_order(name):
    assert worst_slack(CASES / name, "max") == pytest.approx(1.0)


def test_worst_over_groups_or_one_group():
    assert worst_slack(REPORTS / "encoder_setup_slow.rpt", "max") == pytest.approx(0.6159)
    assert worst_slack(REPORTS / "encoder_setup_slow.rpt", "max", "path delay") == pytest.approx(0.6159)
    assert worst_slack(REPORTS / "encoder_setup_slow.rpt", "max", "rclk") == pytest.approx(2.4783)


def test_negative_slack_is_kept():
    assert worst_slack(REPORTS / "encoder_setup_slow_300.rpt", "max", "rclk") == pytest.approx(-0.1887)


def test_hold_table_read_as_setup_fails():
    with pytest.raises(ValueError, match="min_delay/hold table"):
        worst_slack(REPORTS / "encoder_hold_fast.rpt", "max")


def test_slack_against_its_row_sign():
    with pytest.raises(ValueError, match="does not follow"):
        worst_slack(CASES / "setup_sign_swapped.rpt", "max")


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        worst_slack(CASES / "setup_garbled.rpt", "max")


def test_empty_group_fails():
    with pytest.raises(ValueError, match="group rclk has no endpoint"):
        worst_slack(CASES / "setup_empty_group.rpt", "max")


def test_unknown_group_fails():
    with pytest.raises(ValueError, match="no group"):
        worst_slack(REPORTS / "encoder_hold_fast.rpt", "min", "vclk")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError, match="no timing report"):
        worst_slack(tmp_path / "encoder_setup_slow.rpt", "max")
    with pytest.raises(ValueError, match="no metrics file"):
        metrics(tmp_path / "6_report.json", ["finish__design__die__area"])


def test_missing_report_in_a_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no (timing report|metrics file)"):
        flow_figures(tmp_path)


def test_garbled_or_missing_metric_fails():
    with pytest.raises(ValueError, match="not a number"):
        count(CASES / "route_garbled.json", "detailedroute__route__drc_errors")
    with pytest.raises(ValueError, match="route_truncated.json"):
        count(CASES / "route_truncated.json", "detailedroute__route__drc_errors")
    with pytest.raises(ValueError, match="no finish__design__die__area"):
        metrics(LOGS / "5_2_route.json", ["finish__design__die__area"])


def test_bench_fails_without_a_flow(tmp_path):
    root = Path(__file__).resolve().parents[1]
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/encoder_flow.py"], cwd=root, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
