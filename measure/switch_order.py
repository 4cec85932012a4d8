"""Order of the auto-zero switch's opening and the ladder switch's closing, from their gate waveforms
and their channel resistance against gate voltage."""

import numpy as np


def resistance_at(gate, sweep, resistance):
    """Channel resistance for each gate voltage, interpolated in log(R) on a sweep of rising gate voltage."""
    sweep = np.asarray(sweep, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if sweep.size < 2 or np.any(np.diff(sweep) <= 0):
        raise ValueError("the gate sweep does not rise")
    if np.any(~np.isfinite(resistance)) or np.any(resistance <= 0):
        raise ValueError("a resistance of the sweep is not a positive number")
    gate = np.asarray(gate, dtype=float)
    if np.any(gate < sweep[0] - 0.05) or np.any(gate > sweep[-1] + 0.05):
        raise ValueError("a gate voltage lies outside the sweep")
    return np.exp(np.interp(gate, sweep, np.log(resistance)))


def first_crossing(time, values, threshold, rising):
    """First time at which values pass threshold upward (rising) or downward, interpolated."""
    above = np.asarray(values) > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    for k in change:
        if above[k + 1] == rising:
            v0, v1 = np.log(values[k]), np.log(values[k + 1])
            return float(time[k] + (time[k + 1] - time[k]) * (np.log(threshold) - v0) / (v1 - v0))
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g}")


def switch_order(time, az_gate, ladder_gate, sweep, r_az, r_ladder, threshold, start):
    """Time from the auto-zero switch passing threshold upward to the ladder switch passing it downward,
    both counted from start (the sampling edge's window); positive when the auto-zero switch opens first."""
    time = np.asarray(time, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError("no record after the start")
    time = time[keep]
    opening = first_crossing(time, resistance_at(np.asarray(az_gate)[keep], sweep, r_az), threshold, True)
    closing = first_crossing(time, resistance_at(np.asarray(ladder_gate)[keep], sweep, r_ladder), threshold, False)
    return closing - opening, opening, closing
