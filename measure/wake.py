import numpy as np


def wake_time(codes, expected, times, release, hold=8):
    """Time from release to the first sample that starts hold correct samples in a row."""
    codes = list(codes)
    expected = list(expected)
    times = np.asarray(times, dtype=float).reshape(-1)
    if not codes or len(codes) != len(expected) or len(codes) != times.size:
        raise ValueError("codes, expected codes and times differ in length or are empty")
    if any(value is None for value in expected):
        raise ValueError("an expected code is missing")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("sample times do not rise")
    if int(hold) != hold or hold < 1:
        raise ValueError(f"hold {hold} is not a positive count")
    try:
        release = float(release)
    except (TypeError, ValueError):
        raise ValueError(f"release {release!r} is not a time") from None
    if not np.isfinite(release) or release > times[0]:
        raise ValueError(f"release {release:g} lies after the first sample")

    good = [code is not None and code == want for code, want in zip(codes, expected)]
    for start in range(len(good) - hold + 1):
        if all(good[start:start + hold]):
            return float(times[start] - release)
    raise ValueError(f"no run of {hold} correct codes in the record")
