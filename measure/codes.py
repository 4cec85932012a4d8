import numpy as np


def _column(table, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return np.asarray(table[key], dtype=float)
    raise ValueError(f"no column {name} in the table")


def sample_codes(table, times, vdd, bits=("d3", "d2", "d1", "d0")):
    """Code at each time, bits listed from the most significant.

    The scale is the table's first column. A bit reads 1 above 0.7 x vdd and
    0 below 0.3 x vdd, and a sample with any bit in between gives None.
    """
    if not table:
        raise ValueError("empty table")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    if not bits:
        raise ValueError("no bit columns named")

    scale = np.asarray(next(iter(table.values())), dtype=float)
    times = np.asarray(times, dtype=float).reshape(-1)
    if scale.size < 2 or np.any(np.diff(scale) < 0):
        raise ValueError("the scale does not rise")
    if times.size == 0:
        raise ValueError("no sample times")
    outside = times[(times < scale[0]) | (times > scale[-1]) | ~np.isfinite(times)]
    if outside.size:
        raise ValueError(f"sample time {outside[0]:g} lies outside the record")

    levels = [np.interp(times, scale, _column(table, name)) for name in bits]
    codes = []
    for index in range(times.size):
        code = 0
        for level in levels:
            voltage = level[index]
            if voltage > 0.7 * vdd:
                code = 2 * code + 1
            elif voltage < 0.3 * vdd:
                code = 2 * code
            else:
                code = None
                break
        codes.append(code)
    return codes


def count_errors(codes, expected):
    """Samples whose code differs from the expected one; None is an error."""
    codes = list(codes)
    expected = list(expected)
    if not codes or not expected:
        raise ValueError("empty code list")
    if len(codes) != len(expected):
        raise ValueError(f"{len(codes)} codes against {len(expected)} expected")
    if any(value is None for value in expected):
        raise ValueError("an expected code is missing")
    return sum(1 for code, want in zip(codes, expected) if code is None or code != want)


def settle_times(table, reads, vdd, bits=("d3", "d2", "d1", "d0"), start=None):
    """For each read, the last time at or before it at which any bit crossed vdd/2.

    Only crossings after the previous read count. Where no bit crossed there,
    the code was already there at the previous read (at start, or the record's
    start, for the first read), and that time is given.
    """
    if not table:
        raise ValueError("empty table")
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    scale = np.asarray(next(iter(table.values())), dtype=float)
    reads = np.asarray(reads, dtype=float).reshape(-1)
    if reads.size == 0 or np.any(np.diff(reads) <= 0) or not np.all(np.isfinite(reads)):
        raise ValueError("read times are missing or do not rise")
    previous = scale[0] if start is None else float(start)
    if not scale[0] <= previous <= reads[0] or reads[-1] > scale[-1]:
        raise ValueError("a read time or the start lies outside the record")

    crossings = []
    for name in bits:
        level = _column(table, name) - vdd / 2
        index = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
        fraction = level[index] / (level[index] - level[index + 1])
        crossings.append(scale[index] + fraction * (scale[index + 1] - scale[index]))
    crossings = np.sort(np.concatenate(crossings))

    settled = []
    for read in reads:
        inside = crossings[(crossings > previous) & (crossings <= read)]
        settled.append(float(inside[-1]) if inside.size else float(previous))
        previous = read
    return settled
