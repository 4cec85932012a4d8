import math

import numpy as np
import pytest

from measure import converter

RUN = {"SIGNOFF_FCLK": "2e8", "SIGNOFF_VDD": "1.2", "SIGNOFF_VREFP": "0.4", "SIGNOFF_VREFN": "0.1"}


def test_settings_give_the_lsb_of_the_references():
    fclk, vdd, lsb = converter.settings(RUN)
    assert fclk == 2e8 and vdd == 1.2
    assert lsb == pytest.approx(0.0375)


@pytest.mark.parametrize("drop", ["SIGNOFF_FCLK", "SIGNOFF_VREFN"])
def test_settings_missing_fail(drop):
    run = dict(RUN)
    del run[drop]
    with pytest.raises(ValueError):
        converter.settings(run)


def test_settings_garbled_or_swapped_fail():
    with pytest.raises(ValueError):
        converter.settings(dict(RUN, SIGNOFF_VDD="1.2V"))
    with pytest.raises(ValueError):
        converter.settings(dict(RUN, SIGNOFF_VREFP="0.1", SIGNOFF_VREFN="0.4"))


@pytest.mark.parametrize(
    "vdiff, code",
    [(0.0, 8), (-1e-4, 7), (0.01875, 8), (-0.01875, 7), (0.08, 10), (-0.08, 5), (0.29, 15), (0.4, 15), (-0.29, 0), (-0.4, 0)],
)
def test_ideal_code(vdiff, code):
    assert converter.ideal_code(vdiff, 0.0375) == code


def test_ideal_code_rejects_nan():
    with pytest.raises(ValueError):
        converter.ideal_code(math.nan, 0.0375)


def table(times, positive, negative):
    return {"time": np.array(times), "v(vinp_drive)": np.array(positive), "v(vinn_drive)": np.array(negative)}


def test_input_codes_read_just_before_each_edge():
    # the input steps from code 3 to code 12 at 5.4 ns, after the sample at 5 ns
    low, high = (3 - 7.5) * 0.0375, (12 - 7.5) * 0.0375
    record = table([0, 5.4e-9, 5.5e-9, 12e-9], [0.25 + low / 2, 0.25 + low / 2, 0.25 + high / 2, 0.25 + high / 2],
                   [0.25 - low / 2, 0.25 - low / 2, 0.25 - high / 2, 0.25 - high / 2])
    assert converter.input_codes(record, [5e-9, 10e-9], 0.0375) == [3, 12]


def test_input_codes_need_both_inputs_and_a_covering_record():
    record = table([0, 1e-9], [0.3, 0.3], [0.2, 0.2])
    with pytest.raises(ValueError):
        converter.input_codes({"time": record["time"], "v(vinp_drive)": record["v(vinp_drive)"]}, [0.5e-9], 0.0375)
    with pytest.raises(ValueError):
        converter.input_codes(record, [2e-9], 0.0375)


def test_conversion_edges_stop_where_the_record_does():
    # the code sampled at 5 ns is read at 14.8 ns, just before the edge at 15 ns
    assert converter.read_time(5e-9, 2e8) == pytest.approx(14.8e-9)
    edges = converter.conversion_edges(2e8, 24.8e-9)
    assert edges == pytest.approx([5e-9, 10e-9, 15e-9])
    assert converter.conversion_edges(2e8, 24.7e-9) == pytest.approx([5e-9, 10e-9])
    with pytest.raises(ValueError):
        converter.conversion_edges(2e8, 14e-9)


def test_read_levels(tmp_path):
    levels = converter.read_levels("tests/cases/levels_run.log")
    assert len(levels) == 15
    assert levels[0] == pytest.approx(-0.2625)
    assert levels[8] == pytest.approx(0.0415)


def test_read_levels_missing_duplicate_or_garbled_fail(tmp_path):
    good = open("tests/cases/levels_run.log").read().splitlines()
    cases = {
        "missing": [line for line in good if line != "level 15 0.2625"],
        "duplicate": good + ["level 3 -0.1875"],
        "garbled": [line.replace("level 4 -0.15", "level 4 -0.15V") for line in good],
    }
    for name, lines in cases.items():
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(ValueError):
            converter.read_levels(path)
    with pytest.raises(ValueError):
        converter.read_levels(tmp_path / "absent.log")


@pytest.mark.parametrize("order", [(1, 15), (15, 1)])
def test_read_levels_wanted_in_either_order(tmp_path, order):
    path = tmp_path / "run.log"
    lines = {1: "level 1 -0.2478", 15: "level 15 0.2486"}
    path.write_text("Circuit: core gain error\n" + "\n".join(lines[k] for k in order) + "\nresolution_lsb = 0.0156\n")
    assert converter.read_levels(path, wanted=(1, 15)) == pytest.approx([-0.2478, 0.2486])
    assert converter.read_levels(path, wanted=(15, 1)) == pytest.approx([0.2486, -0.2478])


@pytest.mark.parametrize("text", [
    "level 1 -0.2478\n",
    "level 1 -0.2478\nlevel 15 0.2486\nlevel 7 -0.03\n",
    "level 1 -0.2478\nlevel 15 0.2486\nlevel 15 0.2486\n",
    "level 1 -0.2478\nlevel 15 0.24x\n",
    "level 1 -0.2478\nlevel 15 nan\n",
    "level 1 -0.2478\nlevel 15\n",
    "",
])
def test_read_levels_wanted_missing_extra_or_garbled_fail(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        converter.read_levels(path, wanted=(1, 15))
