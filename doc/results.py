"""Writes the results tables of the README and the datasheet from a sign-off run's spec/values.csv; both tables are its output."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by doc/results.py -->"
END = "<!-- end of results -->"
SHEET_BEGIN = ".. results: written by doc/results.py"
SHEET_END = ".. end of results"

# benches that wire the slice's schematic cells themselves, so no extracted cell reaches them
CELLS_ONLY = {"az_loop"}

# the converter's analog blocks, each simulated from its extraction once it is drawn
ANALOG = ["slice", "ladder", "bias", "phases"]

# command benches whose figure is not a transistor run of the converter
VIEWS = {
    "enob": "model, parameters from block simulations on the extracted blocks",
    "agreement": "model against the converter, analog blocks extracted",
    "encoder_bench": "RTL in Icarus",
    "encoder_reset": "RTL and gate netlist in Icarus",
    "encoder_flow": "routed encoder, OpenROAD",
}


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "max" in row and "min" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return "reported"


def status(row, value):
    if "max" not in row and "min" not in row:
        return "reported, stretch" if row.get("stretch") else "reported"
    held = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
    verdict = "met" if held else "missed"
    return f"{verdict}, stretch" if row.get("stretch") else verdict


def view_text(view, bench, drawn):
    """signoff names a run schematic while any cell in it is, and a command bench's run configured; say which
    blocks were extracted, which stayed schematic, and whether the encoder's gate netlist ran."""
    if bench in VIEWS:
        return VIEWS[bench]
    if view not in ("schematic", "configured") or not drawn or bench in CELLS_ONLY:
        return view
    extracted = [cell for cell in ANALOG if cell in drawn]
    schematic = [cell for cell in ANALOG if cell not in drawn]
    text = f"{', '.join(extracted)} extracted"
    if schematic:
        text += f", {', '.join(schematic)} schematic"
    deck = ROOT / "benches" / f"{bench}.sp"
    if deck.exists() and "encoder.spice" in deck.read_text():
        text += ", encoder gate netlist"
    return text


def margin(row, value):
    """Distance from the figure to the nearer limit, positive when the row holds."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    return min(sides) if sides else None


def rows_of(values_path, run_label):
    config = tomllib.loads((ROOT / "signoff" / "flash4.toml").read_text())
    rows = tomllib.loads((ROOT / "signoff" / "flash4.limits.toml").read_text())["spec"] + config.get("spec", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout") or cell.get("extracted")]
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    records = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            records.setdefault(record["row"], []).append((float(record["value"]), record["where"], record["netlist"]))
    worst = {}
    for name, found in records.items():
        spec = next(row for row in rows if row["name"] == name)
        if "max" in spec and "min" in spec:
            value, where, view = min(found, key=lambda record: min(spec["max"] - record[0], record[0] - spec["min"]))
        elif "max" in spec or "min" not in spec:
            value, where, view = max(found)
        else:
            value, where, view = min(found)
        if len(found) > 1 and all(other[0] == value for other in found):
            where = ", ".join(other[1] for other in found)
        worst[name] = (value, where, view)
    table = []
    for row in rows:
        name = row["name"]
        if name in worst:
            value, where, view = worst[name]
            view = view_text(view, row["figure"].partition(".")[0], drawn)
            unit = f" {row['unit']}" if "unit" in row else ""
            verdict = status(row, value)
            if verdict.startswith("missed") and f"flash4:spec:{name}" in pending:
                verdict += ", listed in signoff/pending"
            spare = margin(row, value)
            spare = "" if spare is None else f"{spare:.3g}{unit}"
            table.append([name, limit_text(row), f"{value:.4g}{unit}", spare, where, view, verdict, run_label])
        else:
            reason = pending.get(f"flash4:spec:{name}", "no figure in this run")
            table.append([name, limit_text(row), "none", "", "", "", f"not built: {reason}", ""])
    return table


HEADER = ["Row", "Limit", "Figure", "Margin", "Where", "View", "Status", "Run"]


def markdown(table):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(cells) + " |" for cells in table]
    return "\n".join(lines)


def list_table(table):
    """The same table as an RST list-table; the run goes in the text above it."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [HEADER[:-1]] + [cells[:-1] for cells in table]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def write_between(path, begin, end, body):
    text = path.read_text()
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    if not rest:
        raise SystemExit(f"{path.name} has no markers {begin}")
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py VALUES_CSV RUN_LABEL")
    table = rows_of(sys.argv[1], sys.argv[2])
    write_between(ROOT / "README.md", BEGIN, END, markdown(table))
    sheet = f"Figures of the {sys.argv[2]}.\n\n" + list_table(table) + "\n"
    write_between(ROOT / "doc" / "datasheet.rst", SHEET_BEGIN, SHEET_END, "\n" + sheet)


if __name__ == "__main__":
    main()
