import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.icarus import read_reset_log, run_views  # noqa: E402

BENCH = "benches/encoder/encoder_reset.sv"


def main():
    results = run_views(BENCH, read_reset_log, "encoder_reset")

    for view, result in results.items():
        print(f"# {view}: {result.unknown} unknown outputs in {result.samples} samples of d")
    print(f"rtl_unknown_outputs = {results['rtl'].unknown}")
    print(f"gate_unknown_outputs = {results['gates'].unknown}")
    print(f"unknown_outputs = {sum(result.unknown for result in results.values())}")


if __name__ == "__main__":
    main()
