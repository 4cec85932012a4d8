import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.icarus import read_bench_log, run_views  # noqa: E402

BENCH = "benches/encoder/encoder_bench.sv"


def main():
    results = run_views(BENCH, read_bench_log, "encoder_bench")

    rtl, gates = results["rtl"], results["gates"]

    # the gates must give the rtl's code on every double bubble, where the reference has none
    if set(gates.cases) != set(rtl.cases):
        sys.exit("encoder_bench: the views report different double bubbles")
    differing = sorted(case for case in rtl.cases if gates.cases[case] != rtl.cases[case])

    for view, result in results.items():
        for line in result.groups:
            print(f"# {view} {line}")
    for code, level in differing[:10]:
        print(f"# code {code} with levels {level} and {level + 1} flipped gives {gates.cases[(code, level)]} "
              f"in the gates and {rtl.cases[(code, level)]} in the rtl")
    print("# double bubbles, code error against the code before the flip: cases")
    for error, count in sorted(rtl.errors.items()):
        print(f"#   {error:+d}: {count}")

    print(f"checks = {rtl.checks + gates.checks}")
    print(f"rtl_failures = {rtl.failures}")
    print(f"gate_failures = {gates.failures}")
    print(f"gate_rtl_differences = {len(differing)}")
    print(f"double_bubbles = {rtl.double_bubbles}")
    print(f"double_bubbles_wrong = {sum(count for error, count in rtl.errors.items() if error)}")
    print(f"double_bubble_worst_error = {max((abs(error) for error in rtl.errors), default=0)}")
    print(f"failures = {rtl.failures + gates.failures + len(differing)}")


if __name__ == "__main__":
    main()
