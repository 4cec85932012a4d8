"""Prints the order of slice 8's auto-zero switch and ladder switch at the last sampling edge of a floorplan run.

usage: switch_order.py CURVES SWITCHES
CURVES is curves.txt of make block BENCH=switch_curves, SWITCHES is switches.txt of a floorplan run.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.switch_order import switch_order  # noqa: E402
from measure.waves import read_table  # noqa: E402


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    curves = read_table(sys.argv[1])
    waves = read_table(sys.argv[2])
    sweep = curves[next(iter(curves))]
    time = waves[next(iter(waves))]
    az_gate, ladder_gate = waves["v(phi1eb_s14)"], waves["v(phi2_s14)"]
    # the last sampling edge: 0.2 ns before PHI1EB last rose through half its swing
    half = az_gate > 0.5 * az_gate.max()
    rises = np.nonzero(half[1:] & ~half[:-1])[0]
    if rises.size == 0:
        raise SystemExit("PHI1EB never rises in the record")
    start = time[rises[-1]] - 0.2e-9
    at = np.searchsorted(time, start)
    print(f"auto-zero level {waves['v(x14.xplaced.xslice.gp)'][at]:.3f} V, tap level {waves['v(refp_s14)'][at]:.3f} V at the edge")
    for threshold in (1e4, 1e5):
        order, opening, closing = switch_order(time, az_gate, ladder_gate, sweep, curves["r_az"], curves["r_ladder"],
                                               threshold, start)
        label = f"{threshold / 1e3:.0f}k"
        print(f"auto-zero switch passes {label} at {opening * 1e9:.4f} ns, ladder switch at {closing * 1e9:.4f} ns")
        print(f"switch_order_{label}_ps = {order * 1e12:.1f}")


if __name__ == "__main__":
    main()
