"""Wake time of each power-down release; the figure is the slowest release."""

import os
import re
import sys

sys.path.insert(0, os.getcwd())

from measure import converter
from measure.wake import wake_time
from measure.waves import read_table


def releases(log_path):
    """Release times, one for each phase that the deck announced with 'releases N'."""
    found = {}
    count = None
    for line in open(log_path).read().splitlines():
        match = re.fullmatch(r"release (\d+) (\S+)", line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
        match = re.fullmatch(r"releases (\d+)", line.strip())
        if match:
            count = int(match.group(1))
    if count is None or count < 1:
        raise ValueError("the log does not say how many releases the deck makes")
    if sorted(found) != list(range(count)):
        raise ValueError(f"releases logged: {sorted(found)}, expected {count}")
    return [found[phase] for phase in range(count)]


def main():
    fclk, vdd, lsb = converter.settings()
    folder = os.environ["SIGNOFF_DIR"]
    times = []
    for phase, release in enumerate(releases(os.path.join(folder, "run.log"))):
        table = read_table(os.path.join(folder, f"wake{phase}"))
        time = table[next(iter(table))]
        # the register edge after release comes first; each read is the one before the next edge
        edges = [edge for edge in converter.conversion_edges(fclk, time[-1], first=0) if edge + 1 / fclk > release]
        target = converter.input_codes(table, [time[-1]], lsb)[0]
        _, codes, settled = converter.read_codes(table, edges, fclk, vdd, start=release)
        wake = wake_time(codes, [target] * len(codes), settled, release) * 1e9
        print(f"phase {phase}: release at {release * 1e9:.2f} ns, code {target}, read", " ".join("x" if code is None else str(code) for code in codes))
        times.append(wake)
    for phase, wake in enumerate(times):
        print(f"wake_phase{phase}_ns = {wake:.3f}")
    print(f"wake_ns = {max(times):.3f}")


if __name__ == "__main__":
    main()
