"""Writes the README's cost table: from the run folders of a finished sign-off (--run), or by timing one run of
each bench of signoff/flash4.toml and signoff/slice.toml at the typical corner, one bench a core."""

import argparse
import os
import subprocess
import tomllib
from pathlib import Path

from results import write_between

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- cost: written by doc/bench_cost.py -->"
END = "<!-- end of cost -->"

# the plan's CPU budget for all runs of a bench, in minutes
BUDGET = {"function": 8, "overdrive": 32, "wake": 18, "power": 3, "pd_current": 1, "linearity": 70,
          "offset": 20, "az_loop": 1, "decide": 1}


def runs_in_signoff(config, limits):
    """Runs of each bench in a sign-off: rows on one bench share the runs of the same corner, sample and settings."""
    corners = [corner["name"] for corner in limits["corner"]]
    runs = {}
    for row in limits.get("spec", []) + config.get("spec", []):
        bench, _, _ = row["figure"].partition(".")
        samples = row.get("samples", 1)
        at = tuple(sorted(row.get("at", {}).items()))
        for corner in row.get("corners", corners):
            for sample in range(samples):
                runs.setdefault(bench, set()).add((corner, sample, at))
    faults = {}
    for fault in config.get("fault", []):
        fails = fault["fails"]
        if fails.startswith("spec:"):
            row = next(row for row in limits["spec"] + config.get("spec", []) if row["name"] == fails[5:])
            bench = row["figure"].partition(".")[0]
            faults[bench] = faults.get(bench, 0) + len(row.get("corners", corners))
    return {bench: len(found) for bench, found in runs.items()}, faults


def run_folders(out):
    """Run folders of one signoff sim: a deck leaves run.sp, a command bench command.log.cmd."""
    return [folder for folder in out.glob("spec/*/*")
            if (folder / "run.sp").exists() or (folder / "command.log.cmd").exists()]


def time_benches(config_path, benches, out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    waiting = list(benches)
    children = {}
    seconds = {}
    while waiting or children:
        while waiting and len(children) < jobs:
            bench = waiting.pop(0)
            command = ["signoff", "sim", config_path, bench, "--corner", "typ", "--samples", "0", "-j", "1",
                       "--out", str(out / bench)]
            log = open(out / f"{bench}.log", "w")
            children[subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).pid] = bench
        pid, status, usage = os.wait4(-1, 0)
        bench = children.pop(pid, None)
        if bench is None:
            continue
        # a row missed at typ still leaves a complete run, which signoff sim closes with "Not a sign-off"
        lines = (out / f"{bench}.log").read_text().splitlines()
        if os.waitstatus_to_exitcode(status) != 0 and not (lines and lines[-1].startswith("Not a sign-off")):
            raise SystemExit(f"signoff sim of {bench} failed, see {out / bench}.log")
        count = len(run_folders(out / bench))
        if count == 0:
            raise SystemExit(f"signoff sim of {bench} left no run")
        seconds[bench] = (usage.ru_utime + usage.ru_stime) / count
    return seconds


def run_minutes(signoff_folder):
    """Runs and minutes of each bench in a finished sign-off: a run lasts from its command file to its last
    written file, and a planted fault's reruns count apart. Each run is one ngspice thread, so on a machine
    with no more runs than cores its time is its CPU time."""
    found = {}
    for config in sorted(Path(signoff_folder).iterdir()):
        if not config.is_dir():
            continue
        for folder in sorted(config.glob("spec/*/*")) + sorted(config.glob("faults/*/run/spec/*/*")):
            files = [path for path in folder.rglob("*") if path.is_file()]
            starts = [path.stat().st_mtime for path in files if path.name.endswith(".cmd") or path.name == "run.sp"]
            if not starts:
                continue
            bench = folder.parent.name
            key = (config.name, f"planted fault, {bench}" if "faults" in folder.parts else bench)
            count, seconds = found.get(key, (0, 0.0))
            found[key] = (count + 1, seconds + max(path.stat().st_mtime for path in files) - min(starts))
    if not found:
        raise SystemExit(f"{signoff_folder} holds no run folder")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", help="folder for the timed runs")
    parser.add_argument("--run", metavar="SIGNOFF_FOLDER", help="a finished sign-off's folder, such as build/signoff")
    args = parser.parse_args()
    if (args.out is None) == (args.run is None):
        parser.error("give either OUT_FOLDER or --run SIGNOFF_FOLDER")
    if args.run:
        found = run_minutes(args.run)
        lines = ["| Bench | Configuration | Runs | Minutes in all | Budget, CPU min |", "|---|---|---|---|---|"]
        for (config, bench), (count, seconds) in sorted(found.items(), key=lambda item: -item[1][1]):
            budget = BUDGET.get(bench, "") if config in ("flash4", "slice") else ""
            lines.append(f"| {bench} | {config} | {count} | {seconds / 60:.1f} | {budget} |")
        total = sum(seconds for _, seconds in found.values()) / 60
        lines.append(f"| all runs | | {sum(count for count, _ in found.values())} | {total:.1f} | |")
        write_between(ROOT / "README.md", BEGIN, END, "\n".join(lines))
        return
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    limits = tomllib.loads((ROOT / "signoff" / "flash4.limits.toml").read_text())
    lines = ["| Bench | Configuration | Runs in a sign-off | CPU s per run | CPU min in all | Budget, CPU min |",
             "|---|---|---|---|---|---|"]
    fault_runs = []
    for name in ("flash4", "slice"):
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        own_limits = limits if name == "flash4" else config
        benches = [bench["name"] for bench in config.get("bench", [])]
        runs, faults = runs_in_signoff(config, own_limits)
        seconds = time_benches(f"signoff/{name}.toml", benches, out / name, os.cpu_count())
        for bench in benches:
            total = runs.get(bench, 0) * seconds[bench] / 60
            lines.append(f"| {bench} | {name} | {runs.get(bench, 0)} | {seconds[bench]:.0f} | {total:.1f} | {BUDGET.get(bench, '')} |")
        for bench, count in faults.items():
            fault_runs.append((bench, name, count, seconds[bench]))
    for bench, name, count, per_run in fault_runs:
        lines.append(f"| planted fault, {bench} | {name} | {count} | {per_run:.0f} | {count * per_run / 60:.1f} | 15 |")
    write_between(ROOT / "README.md", BEGIN, END, "\n".join(lines))


if __name__ == "__main__":
    main()
