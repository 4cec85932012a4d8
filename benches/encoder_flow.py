import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.flow_reports import flow_figures  # noqa: E402


def run_flow(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit(f"FLOW_HOME ({flow_home}) holds no OpenROAD flow")

    # the flow skips every step whose result exists, so each run starts empty
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={root / 'flow/encoder.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.exit(f"the flow stopped with exit code {result.returncode}, see {work / 'flow.log'}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu


def main():
    root = Path.cwd()
    if len(sys.argv) > 1:
        run = Path(sys.argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        run = Path(os.environ["SIGNOFF_DIR"])
    else:
        sys.exit("no run folder: give one or set SIGNOFF_DIR")
    work = run / "flow"

    wall, cpu = run_flow(root, work)
    try:
        found = flow_figures(work)
    except ValueError as error:
        sys.exit(f"flow report: {error}")

    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
