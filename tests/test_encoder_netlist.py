import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parents[1]
NETLIST = ROOT / "build" / "encoder" / "encoder.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORTS = [f"T{k}" for k in range(1, 16)] + ["RCLK", "RSTB", "D0", "D1", "D2", "D3", "VDD", "VSS"]


def build():
    assert shutil.which("yosys"), "yosys is not installed"
    subprocess.run(["make", "-s", "encoder"], cwd=ROOT, check=True, capture_output=True)
    lines = NETLIST.read_text().splitlines()
    instances = [line.split() for line in lines if line.startswith("x")]
    return lines, instances


def kit_cells():
    cells = {}
    for line in KIT_CELLS.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cells[words[1]] = words[2:]
    return cells


def test_subcircuit_and_nodes():
    lines, instances = build()
    assert lines[0].split() == [".subckt", "encoder"] + PORTS
    assert lines[-1].split()[:1] == [".ends"]
    text = "\n".join(lines)
    assert not re.search(r"[\[\]]", text)
    assert not re.search(r"^\s*\.(include|lib|model)", text, flags=re.I | re.M)

    cells = kit_cells()
    for words in instances:
        assert words[-1] in cells, f"{words[-1]} is not in the kit's SPICE"
        assert len(words) - 2 == len(cells[words[-1]])
        assert words[-3:-1] == ["VDD", "VSS"]


def test_pin_order_of_the_kit():
    _, instances = build()
    flops = [words for words in instances if words[-1].startswith("sg13g2_dfrbp")]
    assert len(flops) == 5
    clears = []
    for words in flops:
        # Q CLK D RESET_B for the q-only flip-flop, Q Q_N CLK D RESET_B otherwise
        clock = 2 if words[-1].startswith("sg13g2_dfrbpq") else 3
        assert words[clock] == "RCLK"
        clears.append(words[clock + 2])

    # RSTB clears one flip-flop, whose output clears the four of the gray register
    release = [words for words in flops if words[-1].startswith("sg13g2_dfrbpq") and clears[flops.index(words)] == "RSTB"]
    assert len(release) == 1 and clears.count("RSTB") == 1
    assert clears.count(release[0][1]) == 4

    # every output comes from the X pin of its own buffer
    drivers = {words[1]: words[-1] for words in instances if words[1].startswith("D")}
    assert sorted(drivers) == ["D0", "D1", "D2", "D3"]
    assert set(drivers.values()) == {"sg13g2_buf_2"}
    for words in instances:
        assert not any(node.startswith("D") for node in words[2:-3]), f"{words[0]} loads an output"


def test_verilog_netlist_for_icarus():
    build()
    text = (ROOT / "build" / "encoder" / "encoder.v").read_text()
    assert re.findall(r"^module (\w+)\((.*)\);", text, flags=re.M) == [("encoder", "t, rclk, rst_n, d")]
    cells = re.findall(r"^\s+(\w+) \S+ \($", text, flags=re.M)
    assert len(cells) > 20 and all(cell.startswith("sg13g2_") for cell in cells)
    flops = re.findall(r"^\s+sg13g2_dfrbp\w* \S+ \(\n\s+\.CLK\(rclk\)", text, flags=re.M)
    assert len(flops) == 5
    assert len(re.findall(r"\.RESET_B\(rst_n\)", text)) == 1
