"""Kick of the converter's input pins: how far each pin leaves its source around the clock edges."""

import numpy as np

# after each edge the window spans the switching that follows it, up to 1 ns
BEFORE = 0.1e-9
AFTER = 1.0e-9


def _pin(table, name):
    if name not in table:
        raise ValueError(f"no column {name}")
    return table[name]


def input_kick(table, edges, pins=("v(vinp)", "v(vinn)"), sources=("v(vinp_drive)", "v(vinn_drive)")):
    """Largest distance of either pin from its source within BEFORE and AFTER of any edge, in volts.

    Returns (common, differential): the larger single-pin deviation and the largest deviation of the
    difference of the pins from the difference of the sources.
    """
    time = table[next(iter(table))]
    edges = np.asarray(edges, dtype=float).reshape(-1)
    if edges.size == 0:
        raise ValueError("no edges")
    if edges[0] - BEFORE < time[0] or edges[-1] + AFTER > time[-1]:
        raise ValueError("an edge's window lies outside the record")
    positive = _pin(table, pins[0]) - _pin(table, sources[0])
    negative = _pin(table, pins[1]) - _pin(table, sources[1])
    single = 0.0
    differential = 0.0
    for edge in edges:
        inside = (time >= edge - BEFORE) & (time <= edge + AFTER)
        if not np.any(inside):
            raise ValueError(f"no time point near the edge at {edge:g} s")
        single = max(single, float(np.max(np.abs(positive[inside]))), float(np.max(np.abs(negative[inside]))))
        differential = max(differential, float(np.max(np.abs(positive[inside] - negative[inside]))))
    return single, differential
