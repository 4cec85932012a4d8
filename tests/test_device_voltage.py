from pathlib import Path

import numpy as np
import pytest

from measure.device_voltage import devices, excursion, nodes_of, read_subcircuits, worst

CASES = Path(__file__).parent / "cases"
TOP = "xdut in_a in_b out vdd 0 macro"


def macro():
    return read_subcircuits([(CASES / "device_voltage_macro.spice").read_text()])


def table(**nodes):
    time = np.linspace(0, 1e-9, 101)
    waves = {"time": time}
    for name, value in nodes.items():
        waves[f"v({name.replace('__', '.')})"] = np.full_like(time, value) if np.isscalar(value) else value
    return waves


def test_nodes_follow_the_ports_down_the_hierarchy():
    found = devices(macro(), TOP, ["xdut.xblock"])
    by_name = {device.name: device for device in found}
    assert sorted(by_name) == ["xdut.xblock.xbottom", "xdut.xblock.xinv.xn", "xdut.xblock.xinv.xp", "xdut.xblock.xtop"]
    assert by_name["xdut.xblock.xinv.xp"].source == "vdd"
    assert by_name["xdut.xblock.xinv.xp"].gate == "in_a"
    assert by_name["xdut.xblock.xinv.xn"].drain == "xdut.xblock.abar"
    assert by_name["xdut.xblock.xtop"].source == "xdut.xblock.mid"
    assert by_name["xdut.xblock.xbottom"].source == "0"
    assert nodes_of(found) == ["in_a", "in_b", "out", "vdd", "xdut.xblock.abar", "xdut.xblock.mid"]


def test_an_overshoot_sets_the_figure_with_its_device_pair_and_time():
    found = devices(macro(), TOP, ["xdut.xblock"])
    mid = np.zeros(101)
    mid[40] = -0.25
    waves = table(in_a=0.0, in_b=1.2, out=1.2, vdd=1.2, xdut__xblock__abar=0.6, xdut__xblock__mid=mid)
    top = worst(found, waves)[0]
    assert top.device.name == "xdut.xblock.xtop"
    assert top.pair == "ds"
    assert top.volts == pytest.approx(1.45)
    assert top.time == pytest.approx(0.4e-9)


@pytest.mark.parametrize("first, second", [(1.40, 1.25), (1.25, 1.40)])
def test_the_larger_of_two_stresses_wins_in_either_order(first, second):
    found = devices(macro(), TOP, ["xdut.xblock"])
    abar = np.full(101, 1.2)
    abar[10] = first
    abar[60] = second
    waves = table(in_a=0.0, in_b=0.0, out=0.6, vdd=1.2, xdut__xblock__abar=abar, xdut__xblock__mid=0.0)
    top = worst(found, waves)[0]
    assert top.volts == pytest.approx(1.40)
    assert top.time == pytest.approx((10 if first > second else 60) * 1e-11)


def test_a_missing_waveform_fails():
    found = devices(macro(), TOP, ["xdut.xblock"])
    with pytest.raises(ValueError, match="no waveform"):
        worst(found, table(in_a=0.0, in_b=0.0, out=0.6, vdd=1.2, xdut__xblock__abar=1.2))


def test_waveforms_without_time_fail():
    found = devices(macro(), TOP, ["xdut.xblock"])
    waves = table(in_a=0.0, in_b=0.0, out=0.6, vdd=1.2, xdut__xblock__abar=1.2, xdut__xblock__mid=0.0)
    del waves["time"]
    with pytest.raises(ValueError, match="time"):
        worst(found, waves)


def test_a_non_finite_voltage_fails():
    found = devices(macro(), TOP, ["xdut.xblock"])
    mid = np.zeros(101)
    mid[5] = np.nan
    waves = table(in_a=0.0, in_b=0.0, out=0.6, vdd=1.2, xdut__xblock__abar=1.2, xdut__xblock__mid=mid)
    with pytest.raises(ValueError, match="not finite"):
        worst(found, waves)


def test_an_unknown_cell_fails():
    cells = read_subcircuits([(CASES / "device_voltage_unknown_cell.spice").read_text()])
    with pytest.raises(ValueError, match="unknown cell nokit_inverter"):
        devices(cells, "xdut a y vdd 0 macro", ["xdut"])


def test_a_subcircuit_with_no_end_fails():
    with pytest.raises(ValueError, match="no .ends"):
        read_subcircuits([(CASES / "device_voltage_no_ends.spice").read_text()])


def test_a_path_that_is_not_in_the_netlist_fails():
    with pytest.raises(ValueError, match="no instance xladder"):
        devices(macro(), TOP, ["xdut.xladder"])


def test_a_block_without_transistors_fails():
    cells = read_subcircuits(["* passives only\n.subckt macro a y vdd vss\nxr a y vss rppd w=1u l=5u\n.ends\n"])
    with pytest.raises(ValueError, match="no thin-oxide transistor"):
        devices(cells, "xdut a y vdd 0 macro", ["xdut"])


def test_a_static_net_reports_its_distance_from_its_own_rail():
    time = np.linspace(0, 10e-9, 1001)
    high = np.full_like(time, 1.32)
    high[500] = 1.29
    low = np.zeros_like(time)
    low[300] = 0.012
    low[900] = 0.2
    found = excursion({"time": time, "v(high)": high, "v(low)": low}, ["low", "high"], 1e-9, 8e-9, 1.32)
    assert [node for _, node, _ in found] == ["high", "low"]
    assert found[0][0] == pytest.approx(0.03)
    assert found[0][2] == 1.32
    assert found[1][0] == pytest.approx(0.012)
    assert found[1][2] == 0.0


def test_an_excursion_outside_the_window_is_not_counted_but_an_empty_window_fails():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.zeros_like(time)
    wave[50] = 0.5
    assert excursion({"time": time, "v(n)": wave}, ["n"], 1e-9, 9e-9, 1.2)[0][0] == 0.0
    with pytest.raises(ValueError, match="no sample"):
        excursion({"time": time, "v(n)": wave}, ["n"], 20e-9, 30e-9, 1.2)
    with pytest.raises(ValueError, match="no waveform of node m"):
        excursion({"time": time, "v(n)": wave}, ["m"], 1e-9, 9e-9, 1.2)
