"""Measures on a waveform table (time in ns, one array per vector): crossings, levels, slews
and integrals, in the way ngspice's `.measure` takes them (linear interpolation between the
simulator's own time points, trapezoidal integration). A crossing that does not happen is None,
never an error: the clocked-storage-element bench reads a missing edge as data."""
from __future__ import annotations

import numpy as np


def crossings(t, v, level: float, edge: str, begin: float, end: float) -> list:
    """Times in [begin, end] where v crosses `level` going `edge` ("rise" or "fall")."""
    s = np.asarray(v) - level
    if edge == "fall":
        s = -s
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    at = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
    return [float(x) for x in at if begin <= x <= end]


def first_crossing(t, v, level: float, edge: str, begin: float, end: float):
    found = crossings(t, v, level, edge, begin, end)
    return found[0] if found else None


def last_crossing(t, v, level: float, edge: str, begin: float, end: float):
    found = crossings(t, v, level, edge, begin, end)
    return found[-1] if found else None


def at(t, v, when: float) -> float:
    return float(np.interp(when, t, v))


def span(t, v, begin: float, end: float) -> tuple:
    """(min, max) of v over [begin, end], the end points interpolated."""
    inside = (t > begin) & (t < end)
    values = [at(t, v, begin), at(t, v, end), *np.asarray(v)[inside]]
    return float(min(values)), float(max(values))


def integral(t, y, begin: float, end: float) -> float:
    """Trapezoidal integral of y over [begin, end] (units of y times the time unit)."""
    inside = (t > begin) & (t < end)
    ts = np.concatenate(([begin], t[inside], [end]))
    ys = np.concatenate(([at(t, y, begin)], np.asarray(y)[inside], [at(t, y, end)]))
    return float(np.sum((ts[1:] - ts[:-1]) * (ys[1:] + ys[:-1]) / 2))


def slew(t, v, low: float, high: float, edge: str, begin: float, end: float):
    """Time from the first crossing of the edge's first threshold to the following crossing of
    its second (low then high for a rise, high then low for a fall); None when either is missing."""
    first, second = (low, high) if edge == "rise" else (high, low)
    t0 = first_crossing(t, v, first, edge, begin, end)
    if t0 is None:
        return None
    t1 = first_crossing(t, v, second, edge, t0, end)
    return None if t1 is None else t1 - t0
