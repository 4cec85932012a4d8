import math

import numpy as np


def staircase_levels(inputs, codes, bits=4):
    """Transition levels of a converter read on a rising staircase.

    inputs rise strictly and codes are the codes read at them. Level k lies halfway between the last
    input read below code k and the first read at or above it. The codes must rise monotonically from
    below code 1 to the top code, or the record is refused.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 2:
        raise ValueError("inputs and codes must be two equal records of at least two samples")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise ValueError("the staircase does not rise strictly")
    if np.any(np.diff(codes) < 0):
        first = int(np.argmax(np.diff(codes) < 0))
        raise ValueError(f"code falls from {codes[first]} to {codes[first + 1]} at {inputs[first + 1]:.6g}")
    top = 2**bits - 1
    if codes[0] != 0 or codes[-1] != top:
        raise ValueError(f"the staircase reads codes {codes[0]} to {codes[-1]}, not 0 to {top}")
    levels = []
    for k in range(1, top + 1):
        index = int(np.argmax(codes >= k))
        levels.append(float((inputs[index - 1] + inputs[index]) / 2))
    if not all(math.isfinite(level) for level in levels):
        raise ValueError("a transition level is not finite")
    return levels
