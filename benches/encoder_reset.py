import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.icarus import SimulationError, read_reset_log, simulate, views  # noqa: E402

BENCH = "benches/encoder/encoder_reset.sv"


def main():
    root = Path.cwd()
    if "SIGNOFF_DIR" not in os.environ:
        sys.exit("SIGNOFF_DIR is not set")
    run = Path(os.environ["SIGNOFF_DIR"])

    results = {}
    try:
        for view, sources in views(root).items():
            results[view] = read_reset_log(simulate(root / BENCH, sources, run, f"encoder_reset_{view}"))
    except (SimulationError, ValueError, OSError) as error:
        sys.exit(f"encoder_reset: {error}")

    for view, result in results.items():
        print(f"# {view}: {result.unknown} unknown outputs in {result.samples} samples of d")
    print(f"rtl_unknown_outputs = {results['rtl'].unknown}")
    print(f"gate_unknown_outputs = {results['gates'].unknown}")
    print(f"unknown_outputs = {sum(result.unknown for result in results.values())}")


if __name__ == "__main__":
    main()
