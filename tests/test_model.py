import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure.sinad import read_record, sinad  # noqa: E402
from measure.transitions import staircase_levels  # noqa: E402
from model_blocks import BenchError, Run, compose, figures, model_transitions, run_model  # noqa: E402

CASES = Path("tests/cases")
LSB = 0.0375


@pytest.fixture
def run(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text(".subckt slice a b\n.ends\n.subckt ladder a b\n.ends\n")
    return Run({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PDK_ROOT": "/opt/pdk", "SIGNOFF_TEMP": "27",
                "SIGNOFF_FCLK": "2e8", "SIGNOFF_VREFP": "0.4", "SIGNOFF_VREFN": "0.1"})


def ideal_taps(bits=4):
    return [0.1 + k * 0.3 / 2**bits for k in range(1, 2**bits)]


def staircase(run, name, bits=4, step_lsb=0.01, **values):
    lsb = 0.6 / 2**bits
    span = 2 ** (bits - 1) - 0.4
    samples = round(2 * span / step_lsb) + 1
    settings = dict(BITS=bits, TAPS=ideal_taps(bits), TAU=150e-12, OFFSET=0.0, GAIN=1.0, KTC_NOISE=False)
    settings.update(values)
    record = run_model(run, name, settings, STAIRCASE=True, START=-span * lsb, INCREMENT=step_lsb * lsb,
                       SAMPLES=samples, FIRST=4)
    codes, inputs = read_record(record, samples, bits=bits)
    return np.array(staircase_levels(inputs, codes, bits=bits)) / lsb


def test_ideal_model_transitions(run):
    levels = staircase(run, "ideal")
    assert np.max(np.abs(levels - np.arange(-7, 8))) < 0.006


def test_offset_and_gain_move_the_transitions(run):
    levels = staircase(run, "moved", OFFSET=0.25 * LSB, GAIN=1.04)
    assert levels[7] == pytest.approx(0.25, abs=0.006)
    assert levels[14] - levels[0] == pytest.approx(14.56, abs=0.012)
    assert levels == pytest.approx(np.array(model_transitions(ideal_taps(), 0.25 * LSB, 1.04)) / LSB, abs=0.006)


def test_six_bits_from_the_same_model(run):
    levels = staircase(run, "six", bits=6, step_lsb=0.05)
    assert len(levels) == 63
    assert np.max(np.abs(levels - np.arange(-31, 32))) < 0.03


def test_sine_near_nyquist(run):
    record = run_model(run, "sine", dict(TAPS=ideal_taps(), TAU=150e-12, KTC_NOISE=True, SEED=3),
                       AMPLITUDE=8 * LSB * 10 ** (-0.5 / 20), FREQUENCY=127 / 256 * 2e8, PHASE=0.3,
                       SAMPLES=256, FIRST=4)
    codes, _ = read_record(record, 256)
    assert 3.8 < sinad(codes, 127)["enob_bits"] < 4.2


def test_missing_tap_stops_the_model(run):
    with pytest.raises(BenchError):
        run_model(run, "short", dict(TAPS=ideal_taps()[:-1]), STAIRCASE=True, SAMPLES=8)


def test_figures_read_from_a_log():
    values = figures((CASES / "model_blocks_taps.log").read_text(), ["tap1", "tap2"])
    assert values == {"tap1": 0.118857, "tap2": 0.137604}


@pytest.mark.parametrize("name", ["model_blocks_empty.log", "model_blocks_garbled.log"])
def test_missing_or_garbled_figure_fails(name):
    with pytest.raises(BenchError):
        figures((CASES / name).read_text(), ["tap1", "tap2"])


def test_compose_drops_the_cells_that_signoff_provides(run):
    text = compose(run, "benches/model/ladder_dc.sp")
    lines = text.splitlines()
    assert lines[0].startswith("ladder taps at dc")
    assert lines[1] == f".include {run.header}"
    assert lines[2] == f".include {run.netlist}"
    assert any(line.endswith("benches/fixture/pins.spice") for line in lines)
    text = compose(run, "benches/slice/end_taps.sp")
    assert "spice/slice.spice" not in text
    assert "build/xschem/bias.spice" in text
