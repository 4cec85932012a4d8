import subprocess
from pathlib import Path


def kit_spiceinit(kit):
    """A .spiceinit with the kit's OSDI models and one thread for each ngspice run."""
    lines = [line.replace("$PDK_ROOT/$PDK", str(kit)).replace("'", "")
             for line in (Path(kit) / "libs.tech/ngspice/.spiceinit").read_text().splitlines()
             if line.startswith("osdi")]
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def run_ngspice(folder, kit):
    """Runs folder/run.sp in batch with the kit's .spiceinit; returns the exit code and the text of run.log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(kit_spiceinit(kit))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode, (folder / "run.log").read_text()
