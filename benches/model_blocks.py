"""Block simulations that set the real-number model's parameters, and the model's own run in Icarus.

Both the enob and the agreement bench import this module, so each runs its own block simulations
at its own corner through signoff's header and cell netlist.
"""

import math
import os
import re
import subprocess
from pathlib import Path

from measure.ngspice import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["rtl/encoder.sv", "model/sampler.sv", "model/ladder.sv", "model/comparator.sv",
         "model/flash.sv", "model/bench.sv"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

BITS = 4
# each Cin is a 7 um x 7 um cap_cmim, 75 fF
CIN = 75e-15
# the specification's offset_az limit, drawn for every comparator of the enob run
SIGMA_OFFSET = 4e-3


class BenchError(RuntimeError):
    pass


class Run:
    """Paths and settings of one bench run, from the SIGNOFF_* variables."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.kit = Path(environ["PDK_ROOT"]) / "ihp-sg13g2"
            self.temperature = float(environ["SIGNOFF_TEMP"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.vrefp = float(environ["SIGNOFF_VREFP"])
            self.vrefn = float(environ["SIGNOFF_VREFN"])
        except KeyError as missing:
            raise BenchError(f"run setting {missing} is not set") from None
        except ValueError as garbled:
            raise BenchError(f"run setting is not a number: {garbled}") from None
        for path in (self.folder, self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path} does not exist")
        self.lsb = 2 * (self.vrefp - self.vrefn) / 2**BITS
        self.stdcells = self.kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def subcircuits(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def compose(run, deck):
    """A deck's text with signoff's header and cells first; its own includes of those cells are dropped."""
    lines = (ROOT / deck).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    provided = subcircuits(run.netlist.read_text())
    out = [lines[0], f".include {run.header}", f".include {run.netlist}", f".include {run.stdcells}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = ROOT / words[1]
            if not path.exists():
                raise BenchError(f"{deck} includes {words[1]}, which does not exist")
            defined = subcircuits(path.read_text())
            if defined and defined <= provided:
                continue
            line = f".include {path}"
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(run, deck, name, replace=None):
    """Runs one deck in its own folder under the run's folder and returns the log."""
    folder = run.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(run, deck)
    for old, new in (replace or {}).items():
        if old not in text:
            raise BenchError(f"{deck} holds no {old!r} to replace")
        text = text.replace(old, new)
    (folder / "run.sp").write_text(text)
    returncode, log_text = run_ngspice(folder, run.kit)
    failed = [line for line in log_text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {folder / 'run.sp'}: {failed[0] if failed else returncode}")
    return log_text


def figures(log, names):
    """The values that a deck printed as 'name = number'; every name must appear once and be finite."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure not finite: {line.strip()}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the log")
    return found


def ladder_taps(run):
    names = [f"tap{k}" for k in range(1, 2**BITS)]
    values = figures(simulate(run, "benches/model/ladder_dc.sp", "ladder_dc"), names)
    return [values[name] for name in names]


def tracking_tau(run):
    tau = figures(simulate(run, "benches/model/track.sp", "track"), ["tau_s"])["tau_s"]
    if not 1e-12 < tau < 2e-9:
        raise BenchError(f"tracking time constant {tau} s out of range")
    return tau


def comparator_line(run):
    """Systematic offset and reference gain of one slice, from its transitions at taps 1, 8 and 15 on
    ideal references (benches/slice/end_taps.sp, extracted slice, no mismatch).

    Slice k transitions at offset + gain x (k - 8) x lsb: the offset is slice 8's and the gain the slope
    between the end taps.
    """
    names = ["error1_mv", "error8_mv", "error15_mv"]
    values = figures(simulate(run, "benches/slice/end_taps.sp", "end_taps"), names)
    first = -7 * run.lsb + values["error1_mv"] * 1e-3
    last = 7 * run.lsb + values["error15_mv"] * 1e-3
    offset = values["error8_mv"] * 1e-3
    gain = (last - first) / (14 * run.lsb)
    return offset, gain


def comparator_noise(run):
    """Input-referred rms noise of the comparator in its compare state: the integrated .noise at the
    preamp output over the low-frequency gain from the reference input. An estimate, because the
    latch's own noise during regeneration is not in it."""
    values = figures(simulate(run, "benches/model/noise.sp", "noise"), ["gain", "noise_v"])
    if not values["gain"] > 1:
        raise BenchError(f"comparator gain {values['gain']} in its compare state")
    return values["noise_v"]


def parameters(run, noise=True):
    """Every model parameter from the block simulations of this run."""
    taps = ladder_taps(run)
    tau = tracking_tau(run)
    offset, gain = comparator_line(run)
    found = {"TAPS": taps, "TAU": tau, "OFFSET": offset, "GAIN": gain,
             "CIN": CIN, "TEMPERATURE": run.temperature}
    if noise:
        found["NOISE"] = comparator_noise(run)
    return found


def model_transitions(taps, offset, gain):
    """Transition k of the model with noise and mismatch off: offset + gain x (tap k - tap 16-k)."""
    count = len(taps)
    return [offset + gain * (taps[k] - taps[count - 1 - k]) for k in range(count)]


def run_model(run, name, values, **stimulus):
    """Compiles and runs model/bench.sv with the given parameters; returns the path of its code record."""
    folder = run.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "codes.txt"
    settings = dict(values, **stimulus, OUT=str(record), PERIOD=round(1e12 / run.fclk))
    arguments = []
    for key, value in settings.items():
        if key == "TAPS":
            value = '"' + " ".join(f"{tap:.9f}" for tap in value) + '"'
        elif key == "OUT":
            value = f'"{value}"'
        elif isinstance(value, bool):
            value = int(value)
        elif isinstance(value, float):
            value = f"{value:.9e}"
        arguments.append(f"-Pbench.{key}={value}")
    binary = folder / "model.vvp"
    with open(folder / "model.log", "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(binary), *arguments,
                                   *[str(ROOT / path) for path in MODEL]],
                                  stdout=log, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed, see {folder / 'model.log'}")
        ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "model.log").read_text()
    if ran.returncode != 0 or "FATAL" in log_text or "ERROR" in log_text:
        raise BenchError(f"the model failed, see {folder / 'model.log'}")
    return record
