"""The steps deck's input, simulated alone in ngspice and read the way its post script reads it."""

import re
import subprocess

import numpy as np
import pytest

from measure import converter
from measure.waves import read_table

FCLK = 2e8
PERIOD = 1 / FCLK
LSB = 0.0375


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    deck = open("benches/steps.sp").read()
    header = re.findall(r"^\.(?:param|csparam|func) .*$", deck, flags=re.M)
    sources = re.findall(r"^vin[pn]_src .*(?:\n\+.*)*", deck, flags=re.M)
    assert len(sources) == 2
    folder = tmp_path_factory.mktemp("steps")
    (folder / "input.sp").write_text(
        "steps input alone\n.param vdd=1.2 fclk=2e8 vrefp=0.4 vrefn=0.1 vcm=0.25\n"
        + "\n".join(header + sources)
        + "\nrp vinp_drive 0 1k\nrn vinn_drive 0 1k\n.control\ntran 10p $&tstop\nset wr_singlescale\nset wr_vecnames\n"
        + "wrdata input.txt v(vinp_drive) v(vinn_drive)\n.endc\n.end\n"
    )
    done = subprocess.run(["ngspice", "-b", "input.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    table = read_table(folder / "input.txt")
    time = table[next(iter(table))]
    edges = converter.conversion_edges(FCLK, time[-1])
    return table, edges


def test_every_transition_is_approached_from_full_scale_on_its_side(record):
    table, edges = record
    codes = converter.input_codes(table, edges, LSB)
    assert len(codes) <= 64
    pairs = set(zip(codes, codes[1:]))
    for k in range(1, 16):
        assert (0, k - 1) in pairs, f"code {k - 1} never follows code 0"
        assert (15, k) in pairs, f"code {k} never follows code 15"


def test_samples_sit_at_code_centres_and_hold_through_the_sampling_instant(record):
    table, edges = record
    time = table[next(iter(table))]
    vdiff = table["v(vinp_drive)"] - table["v(vinn_drive)"]
    codes = converter.input_codes(table, edges, LSB)
    for edge, code in zip(edges, codes):
        held = np.interp([edge - 0.1e-9, edge + 0.15e-9, edge + 0.25e-9, edge + 0.4e-9], time, vdiff)
        assert held == pytest.approx([(code - 7.5) * LSB] * 4, abs=1e-6)


def test_the_record_ends_at_the_last_read(record):
    table, edges = record
    time = table[next(iter(table))]
    assert converter.read_time(edges[-1], FCLK) <= time[-1] < converter.read_time(edges[-1], FCLK) + PERIOD / 2
