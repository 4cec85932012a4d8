import math
from pathlib import Path

import numpy as np


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of lower-case vector name to array, in file order, so the
    first entry is the scale.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = [word.lower() for word in lines[0]]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header of vector names")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in the header")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}, line {number}: {len(words)} columns, header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: value is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}
