"""Fits of the chain bench's points to the logical-effort delay model d = tau (g h + p).

tau and p_inv come from the inverter's mean delay (the mean of its rise and fall at each h;
g_inv = 1 by definition): tau is the slope of that line, p_inv its intercept over tau. Every
other stage's g and p then follow per edge and for the mean: g = slope / tau, p = intercept /
tau. The mean energy per transition gets a line too, E(h) = e0 + e1 h. Residuals are reported
as the rms (ns for delays, pJ for energy) and the worst residual relative to its point.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import spec as S

MIN_POINTS = 3          # two points always fit a line exactly: no residual could show a bend
EDGES = ("rise", "fall", "mean")


class FitError(S.EtchError, ValueError):
    """Points that cannot be fitted: too few, h not increasing, or no positive slope."""


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    rms: float           # rms residual, in the units of the fitted values
    worst_rel: float     # largest |residual| / |value| over the points


def fit_line(h, d) -> Line:
    """Least-squares line d = slope h + intercept, with its residuals."""
    h, d = np.asarray(h, dtype=float), np.asarray(d, dtype=float)
    if h.shape != d.shape or h.ndim != 1:
        raise FitError(f"h and d must be two lists of one length (got {h.shape} and {d.shape})")
    if len(h) < MIN_POINTS:
        raise FitError(f"a fit needs at least {MIN_POINTS} points, got {len(h)}")
    if not np.all(np.diff(h) > 0):
        raise FitError(f"h must increase strictly from point to point, got {h.tolist()}")
    if not np.all(np.isfinite(d)) or np.any(d == 0):
        raise FitError(f"every fitted value must be finite and non-zero, got {d.tolist()}")
    slope, intercept = np.polyfit(h, d, 1)
    residual = d - (slope * h + intercept)
    return Line(float(slope), float(intercept), float(np.sqrt(np.mean(residual ** 2))),
                float(np.max(np.abs(residual) / np.abs(d))))


def mean_delay(points: dict) -> list[float]:
    return [(r + f) / 2 for r, f in zip(points["delay_rise"], points["delay_fall"])]


def _delays(points: dict, edge: str) -> list[float]:
    return mean_delay(points) if edge == "mean" else points[f"delay_{edge}"]


def tau_from_inverter(points: dict) -> tuple[float, float]:
    """(tau in ns, p_inv) from the inverter's chain points: its mean delay is tau (h + p_inv)."""
    line = fit_line(points["h"], mean_delay(points))
    if not line.slope > 0:
        raise FitError(f"the inverter's mean delay does not grow with h (slope {line.slope:.4g} ns)")
    return line.slope, line.intercept / line.slope


def fit_stage(points: dict, tau: float) -> dict:
    """g and p per edge (rise, fall: named by the output edge) and for the mean, in units of
    tau (ns); rms in ns, as every time in the table. energy: E = e0 + e1 h in pJ per transition, rms in pJ."""
    if not tau > 0:
        raise FitError(f"tau must be positive, got {tau}")
    out = {}
    for edge in EDGES:
        line = fit_line(points["h"], _delays(points, edge))
        out[edge] = {"g": line.slope / tau, "p": line.intercept / tau,
                     "rms": line.rms, "worst_rel": line.worst_rel}
    energy = fit_line(points["h"], points["energy"])
    out["energy"] = {"e0": energy.intercept, "e1": energy.slope,
                     "rms": energy.rms, "worst_rel": energy.worst_rel}
    return out


def nonlinear(line: Line) -> str | None:
    """Why the inverter's delay line is too bent for d = tau (h + p_inv) (spec le.linearity_rel),
    or None."""
    limit = S.spec()["le"]["linearity_rel"]
    if line.worst_rel > limit:
        return f"worst residual {line.worst_rel:.3%} of its point exceeds le.linearity_rel {limit:.3%}"
    return None
