import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.ngspice import run_ngspice  # noqa: E402
from measure.device_voltage import devices, excursion, nodes_of, read_subcircuits, worst  # noqa: E402
from measure.waves import read_table  # noqa: E402

DECK = "benches/device_voltage.sp"
BLOCKS = ["xdut.xcore.xphases", "xdut.xcore.xbias", "xdut.xcore.xladder", "xdut.xcore.xslice1"]

# control nets that hold still while the converter runs
STATIC = ["pd", "xdut.xcore.pdc", "xdut.xcore.pdb", "xdut.rstb"] + [
    f"xdut.xcore.xphases.{net}" for net in ("pdb_int", "enable_1", "enable_2", "enable_3", "enable_late", "rstb_1", "pdb_1")]


def main():
    root = Path.cwd()
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    stdcells = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    lines = (root / DECK).read_text().splitlines()
    includes = [netlist, stdcells]
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            includes.append(root / words[1])
    texts = [path.read_text() for path in includes]
    top = next(line for line in lines if line.lower().startswith("xdut "))
    found = devices(read_subcircuits(texts), top, BLOCKS)

    saved = sorted(set(nodes_of(found)) | set(STATIC))
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {root / words[1]}"
        if line.lower().startswith(".control"):
            deck += [f".save v({node})" for node in saved]
        if line.lower().startswith(".endc"):
            deck.append("wrdata device_voltage.txt " + " ".join(f"v({node})" for node in saved))
        deck.append(line)
    (run / "run.sp").write_text("\n".join(deck) + "\n")

    returncode, log_text = run_ngspice(run, kit)
    if returncode != 0 or "error" in log_text.lower():
        sys.exit(f"ngspice failed on {run / 'run.sp'}, see run.log")

    window = [line.split() for line in log_text.splitlines() if line.startswith("quiet window from")]
    if len(window) != 1:
        sys.exit("run.log does not give the quiet window once")
    try:
        start, stop = float(window[0][3]), float(window[0][5])
    except (IndexError, ValueError):
        sys.exit(f"unreadable quiet window: {' '.join(window[0])}")

    table = read_table(run / "device_voltage.txt")
    stresses = worst(found, table)
    statics = excursion(table, STATIC, start, stop, float(os.environ["SIGNOFF_VDD"]))
    for stress in stresses[:12]:
        print(f"# {stress.device.name} ({stress.device.model}) v{stress.pair} {stress.volts:.3f} V at {stress.time * 1e9:.2f} ns")
    for volts, node, rail in statics[:4]:
        print(f"# {node} within {volts * 1e3:.1f} mV of {rail:g} V while running")
    print(f"devices_judged = {len(found)}")
    print(f"static_excursion_mv = {statics[0][0] * 1e3:.1f}")
    print(f"device_max_v = {stresses[0].volts:.4f}")


if __name__ == "__main__":
    main()
