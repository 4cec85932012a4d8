import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TIMEOUT = 300

BENCH_SUMMARY = re.compile(r"summary checks=(\d+) failures=(\d+) double_bubbles=(\d+)")
BENCH_ERROR = re.compile(r"double_bubble_error (-?\d+) cases (\d+)")
BENCH_CASE = re.compile(r"double code=(\d+) levels=(\d+),(\d+) d=(\d+) error=(-?\d+)")
RESET_SUMMARY = re.compile(r"summary samples=(\d+) unknown=(\d+)")


class SimulationError(Exception):
    pass


def views(root):
    """Source lists of the encoder's two views: the RTL and the mapped gates on the kit's cell models."""
    root = Path(root)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    return {
        "rtl": [root / "rtl/encoder.sv"],
        "gates": [root / "build/encoder/encoder.v", kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"],
    }


def simulate(bench, sources, run, name):
    """Compile a bench with its sources in Icarus and run it; the output is kept in run/name.log."""
    try:
        return _simulate(bench, sources, Path(run), name)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name} ran over {TIMEOUT} s: {' '.join(error.cmd[:2])}") from error


def _simulate(bench, sources, run, name):
    for path in [bench, *sources]:
        if not Path(path).is_file():
            raise SimulationError(f"{path}: no such file")

    image = run / f"{name}.vvp"
    with open(run / f"{name}.compile.log", "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, sources)],
                                stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
    if result.returncode != 0 or not image.is_file():
        raise SimulationError(f"iverilog failed on {name}, see {run / f'{name}.compile.log'}")

    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(image)], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    if result.returncode != 0:
        raise SimulationError(f"vvp failed on {name}, see {run / f'{name}.log'}")
    return (run / f"{name}.log").read_text()


def run_views(bench, read, name):
    """Each view's figures from bench in $SIGNOFF_DIR; a failed run or log ends the command with no figure."""
    root = Path.cwd()
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])
    try:
        return {view: read(simulate(root / bench, sources, run, f"{name}_{view}")) for view, sources in views(root).items()}
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"{name}: {error}")


def _matches(pattern, lines):
    return [match for match in (pattern.fullmatch(line.strip()) for line in lines) if match]


def _lines_starting(lines, word):
    return [line for line in lines if line.strip().split()[:1] == [word]]


def _summary(lines, pattern):
    summaries = _lines_starting(lines, "summary")
    matches = _matches(pattern, summaries)
    if len(summaries) != 1 or len(matches) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)} of which {len(matches)} read")
    return [int(value) for value in matches[0].groups()]


@dataclass
class BenchResult:
    checks: int
    failures: int
    double_bubbles: int
    errors: dict = field(default_factory=dict)
    cases: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)


def read_bench_log(text):
    """Figures of encoder_bench.sv's log; a missing, repeated or inconsistent line raises ValueError."""
    lines = text.splitlines()

    checks, failures, double_bubbles = _summary(lines, BENCH_SUMMARY)
    if checks == 0:
        raise ValueError("the bench made no checks")

    shown = _lines_starting(lines, "FAIL")
    if failures == 0 and shown:
        raise ValueError(f"no failures in the summary, but {len(shown)} FAIL lines")

    tallies = _lines_starting(lines, "double_bubble_error")
    errors = {}
    for match in _matches(BENCH_ERROR, tallies):
        error, count = int(match.group(1)), int(match.group(2))
        if error in errors:
            raise ValueError(f"code error {error} tallied twice")
        errors[error] = count
    if len(errors) != len(tallies):
        raise ValueError("unreadable double_bubble_error line")

    reports = _lines_starting(lines, "double")
    cases = {}
    for match in _matches(BENCH_CASE, reports):
        code, low, high, output, error = (int(value) for value in match.groups())
        if high != low + 1 or output - code != error:
            raise ValueError(f"inconsistent double bubble line: {match.group(0)}")
        cases[(code, low)] = output
    if len(cases) != len(reports):
        raise ValueError("unreadable or repeated double bubble line")

    if sum(errors.values()) != double_bubbles or len(cases) != double_bubbles:
        raise ValueError(f"{double_bubbles} double bubbles in the summary, {sum(errors.values())} tallied "
                         f"and {len(cases)} reported")
    tallied = {}
    for (code, _), output in cases.items():
        tallied[output - code] = tallied.get(output - code, 0) + 1
    if tallied != errors:
        raise ValueError("the code errors tallied differ from the double bubbles reported")

    groups = [line.strip() for line in _lines_starting(lines, "group")]
    return BenchResult(checks, failures, double_bubbles, errors, cases, groups)


@dataclass
class ResetResult:
    samples: int
    unknown: int


def read_reset_log(text):
    """Figures of encoder_reset.sv's log; a missing, repeated or garbled summary raises ValueError."""
    lines = text.splitlines()
    samples, unknown = _summary(lines, RESET_SUMMARY)
    if samples == 0:
        raise ValueError("the bench took no samples")
    if unknown > 4 * samples:
        raise ValueError(f"{unknown} unknown outputs in {samples} samples of four outputs")
    shown = _lines_starting(lines, "UNKNOWN")
    if unknown == 0 and shown:
        raise ValueError(f"no unknown outputs in the summary, but {len(shown)} UNKNOWN lines")
    return ResetResult(samples, unknown)
