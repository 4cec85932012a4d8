"""Stimulus-side helpers for the converter benches: settings, edges and ideal codes."""

import math
import os

import numpy as np

from measure.codes import sample_codes, settle_times

BITS = 4
READ_LEAD = 0.2e-9
INPUT_LEAD = 0.1e-9
CODE_BITS = ("v(d3)", "v(d2)", "v(d1)", "v(d0)")


def settings(environ=None):
    """Clock frequency, supply and LSB of the run, from the SIGNOFF_* variables."""
    environ = os.environ if environ is None else environ
    try:
        fclk = float(environ["SIGNOFF_FCLK"])
        vdd = float(environ["SIGNOFF_VDD"])
        vrefp = float(environ["SIGNOFF_VREFP"])
        vrefn = float(environ["SIGNOFF_VREFN"])
    except KeyError as missing:
        raise ValueError(f"run setting {missing} is not set") from None
    except ValueError as garbled:
        raise ValueError(f"run setting is not a number: {garbled}") from None
    if not (fclk > 0 and vdd > 0 and vrefp > vrefn):
        raise ValueError("run settings out of range")
    lsb = 2 * (vrefp - vrefn) / 2**BITS
    return fclk, vdd, lsb


def ideal_code(vdiff, lsb, bits=BITS):
    """Offset-binary code of a differential input; transition k lies at (k - 2**(bits-1)) lsb."""
    if not math.isfinite(vdiff) or lsb <= 0:
        raise ValueError("input or lsb is not a finite positive number")
    code = math.floor(vdiff / lsb) + 2 ** (bits - 1)
    return min(max(code, 0), 2**bits - 1)


def input_codes(table, edges, lsb, positive="v(vinp_drive)", negative="v(vinn_drive)"):
    """Ideal code of the input held just before each sampling edge."""
    for name in (positive, negative):
        if name not in table:
            raise ValueError(f"no column {name}")
    time = table[next(iter(table))]
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise ValueError("no sampling edges")
    probe = edges - INPUT_LEAD
    if probe[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("a sampling edge lies outside the record")
    vdiff = np.interp(probe, time, table[positive]) - np.interp(probe, time, table[negative])
    return [ideal_code(v, lsb) for v in vdiff]


def read_time(edge, fclk):
    """When the code sampled at edge is read: just before the second edge after it, where the next register captures D."""
    return edge + 2 / fclk - READ_LEAD


def conversion_edges(fclk, end, first=1):
    """Sampling edges n/fclk, from n = first, whose code is read within the record."""
    edges = []
    n = first
    while read_time(n / fclk, fclk) <= end:
        edges.append(n / fclk)
        n += 1
    if not edges:
        raise ValueError("the record holds no complete conversion")
    return edges


def read_codes(table, edges, fclk, vdd, start=None):
    """Read times, codes read and the settling time of D for the code of each sampling edge."""
    reads = [read_time(edge, fclk) for edge in edges]
    codes = sample_codes(table, reads, vdd, bits=CODE_BITS)
    settled = settle_times(table, reads, vdd, bits=CODE_BITS, start=start)
    return reads, codes, settled


def read_levels(path, count=2**BITS - 1, wanted=None):
    """Transition levels echoed by a search deck as lines 'level K VOLTS'.

    Every level 1 to count, or only those listed in wanted, must appear once and no other;
    they are returned in that order.
    """
    wanted = list(range(1, count + 1)) if wanted is None else list(wanted)
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    levels = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "level":
            continue
        if len(words) != 3:
            raise ValueError(f"garbled level line: {line!r}")
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise ValueError(f"garbled level line: {line!r}") from None
        if index in levels or index not in wanted or not math.isfinite(value):
            raise ValueError(f"level line out of place: {line!r}")
        levels[index] = value
    if len(levels) != len(wanted):
        raise ValueError(f"{len(levels)} of {len(wanted)} transition levels found")
    return [levels[index] for index in wanted]
