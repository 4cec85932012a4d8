import numpy as np


def figures(levels, lsb, bits=4):
    """Linearity of a flash converter from its transition levels.

    levels are the 2**bits - 1 transition levels in volts, comparator 1
    first, and lsb is the ideal step in volts. The ideal level k is
    (k - 2**(bits - 1)) x lsb.

    The end-point width is (last level - first level) / (2**bits - 2).
    dnl_lsb is the largest |DNL_k| with DNL_k = (level_(k+1) - level_k) /
    width - 1. inl_lsb is the largest distance of a level from the line
    through the first and last level, in widths. gain_error_lsb is the span
    of the end-point line less its ideal span, in lsb, positive for a wide
    span. offset_error_lsb is the centre of the end-point line,
    (first level + last level) / 2, in lsb, positive when the line sits
    above the ideal.
    """
    count = 2**bits - 1
    try:
        levels = np.asarray(levels, dtype=float)
        lsb = float(lsb)
    except (TypeError, ValueError):
        raise ValueError("levels and lsb must be numbers") from None
    if levels.shape != (count,):
        raise ValueError(f"{levels.size} transition levels, not {count}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a transition level is not finite")
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"lsb {lsb} is not positive")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"transition levels {first} and {first + 1} do not increase")

    width = (levels[-1] - levels[0]) / (count - 1)
    dnl = steps / width - 1
    line = levels[0] + width * np.arange(count)
    inl = (levels - line) / width

    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        **end_point_errors(levels[0], levels[-1], lsb, bits),
    }


def end_point_errors(first, last, lsb, bits=4):
    """Gain and offset error of a converter from its first and last transition levels.

    first and last are transitions 1 and 2**bits - 1 in volts, whose ideal
    levels are -(2**(bits - 1) - 1) and +(2**(bits - 1) - 1) lsb.
    gain_error_lsb is (last - first) / lsb less its ideal 2**bits - 2,
    positive for a wide span; offset_error_lsb is (first + last) / 2 in lsb,
    positive when the end-point line sits above the ideal.
    """
    try:
        first, last, lsb = float(first), float(last), float(lsb)
    except (TypeError, ValueError):
        raise ValueError("levels and lsb must be numbers") from None
    if not (np.isfinite(first) and np.isfinite(last)):
        raise ValueError("an end transition level is not finite")
    if not (np.isfinite(lsb) and lsb > 0):
        raise ValueError(f"lsb {lsb} is not positive")
    if last <= first:
        raise ValueError(f"last transition {last} lies at or below the first {first}")
    return {
        "gain_error_lsb": (last - first) / lsb - (2**bits - 2),
        "offset_error_lsb": (first + last) / 2 / lsb,
    }
