from pathlib import Path

import numpy as np
import pytest

from measure.waves import read_table

CASES = Path(__file__).parent / "cases"


def test_real_wrdata_file():
    table = read_table(CASES / "wrdata_pulse.txt")
    assert list(table) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert len(table["time"]) == 72
    assert table["time"][-1] == pytest.approx(4e-9)

    # pulse edge midpoint, rc charge at the end of the pulse, source current
    assert np.interp(1.05e-9, table["time"], table["v(a)"]) == pytest.approx(0.6, abs=1e-3)
    rc = 1.2 * (1 - np.exp(-(3.1e-9 - 1.05e-9) / 1e-9))
    assert np.interp(3.1e-9, table["time"], table["v(b)"]) == pytest.approx(rc, rel=2e-3)
    assert np.allclose(table["i(v1)"], -(table["v(a)"] - table["v(b)"]) / 1e3, atol=1e-7)


def test_names_are_lower_case(tmp_path):
    path = tmp_path / "upper.txt"
    path.write_text(" time  V(D3)  D2\n 0  1.2  0\n 1e-9  0  1.2\n")
    table = read_table(path)
    assert list(table) == ["time", "v(d3)", "d2"]
    assert table["v(d3)"].tolist() == [1.2, 0.0]
    assert table["d2"].tolist() == [0.0, 1.2]


@pytest.mark.parametrize("name", [
    "missing.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_short_row.txt",
    "wrdata_not_number.txt",
])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_table(CASES / name)
