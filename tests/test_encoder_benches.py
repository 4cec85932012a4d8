import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.icarus import SimulationError, read_bench_log, read_reset_log, simulate

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_bench_log():
    result = read_bench_log(case("encoder_bench_good.log"))
    assert (result.checks, result.failures, result.double_bubbles) == (2880, 0, 4)
    assert result.errors == {-15: 1, -3: 1, 0: 1, 15: 1}
    assert result.cases[(0, 7)] == 15 and result.cases[(15, 8)] == 0
    assert result.groups[0] == "group codes: 1024 checks, 0 failures"


def test_bench_log_with_failures():
    result = read_bench_log(case("encoder_bench_failures.log"))
    assert result.failures == 188
    assert result.double_bubbles == 2


@pytest.mark.parametrize("name", ["encoder_bench_no_summary.log", "encoder_bench_garbled.log"])
def test_bench_log_without_a_readable_summary_fails(name):
    with pytest.raises(ValueError):
        read_bench_log(case(name))


@pytest.mark.parametrize("edit", [
    lambda text: text + "summary checks=2880 failures=0 double_bubbles=4\n",
    lambda text: text.replace("checks=2880", "checks=0"),
    lambda text: text.replace("double_bubble_error 15 cases 1", "double_bubble_error 15 cases 2"),
    lambda text: text.replace("d=15 error=15", "d=15 error=-15"),
    lambda text: text.replace("levels=7,8", "levels=7,9"),
    lambda text: text.replace("double code=5 levels=1,2 d=5 error=0\n", ""),
    lambda text: "FAIL codes after the edge\n" + text,
    lambda text: text.replace("double_bubble_error 0 cases 1", "double_bubble_error zero cases 1"),
])
def test_inconsistent_bench_log_fails(edit):
    with pytest.raises(ValueError):
        read_bench_log(edit(case("encoder_bench_good.log")))


def test_reset_logs():
    assert read_reset_log(case("encoder_reset_good.log")).unknown == 0
    result = read_reset_log(case("encoder_reset_unknown.log"))
    assert (result.samples, result.unknown) == (240, 180)


@pytest.mark.parametrize("text", [
    case("encoder_reset_garbled.log"),
    "",
    case("encoder_reset_good.log") * 2,
    case("encoder_reset_good.log").replace("samples=240", "samples=0"),
    case("encoder_reset_good.log").replace("unknown=0", "unknown=961"),
    "UNKNOWN d[0] at 100 ps\n" + case("encoder_reset_good.log"),
])
def test_bad_reset_log_fails(text):
    with pytest.raises(ValueError):
        read_reset_log(text)


def test_compile_error_and_missing_source_fail(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    with pytest.raises(SimulationError, match="iverilog failed"):
        simulate(CASES / "encoder_broken.sv", [], tmp_path, "broken")
    with pytest.raises(SimulationError, match="no such file"):
        simulate(ROOT / "benches/encoder/encoder_bench.sv", [tmp_path / "encoder.sv"], tmp_path, "missing")


@pytest.mark.parametrize("script", ["benches/encoder_bench.py", "benches/encoder_reset.py"])
def test_runner_without_the_cell_models_prints_no_figure(tmp_path, script):
    # the gate view cannot compile without the kit's cell models, after the rtl view has run
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, script], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not [line for line in result.stdout.splitlines() if "=" in line and not line.startswith("#")]


def test_benches_catch_a_synchronous_clear(tmp_path):
    # the clear then waits for a clock edge, which power-down blocks
    rtl = (ROOT / "rtl/encoder.sv").read_text()
    assert "posedge rclk or negedge rst_n" in rtl
    synchronous = tmp_path / "encoder.sv"
    synchronous.write_text(rtl.replace("posedge rclk or negedge rst_n", "posedge rclk"))

    bench = read_bench_log(simulate(ROOT / "benches/encoder/encoder_bench.sv", [synchronous], tmp_path, "bench"))
    assert bench.failures > 0 and bench.double_bubbles == 182
    assert [line for line in bench.groups if not line.endswith(" 0 failures")] == [
        next(line for line in bench.groups if line.startswith("group power-down clear"))]

    reset = read_reset_log(simulate(ROOT / "benches/encoder/encoder_reset.sv", [synchronous], tmp_path, "reset"))
    # four outputs unknown at every 0.5 ns sample from 0.1 ns up to the first RCLK edge at 22.5 ns
    assert (reset.samples, reset.unknown) == (240, 4 * 45)
