"""The fitted logical-effort table (data/le_fit.yaml): written by `python -m etchsizer le`, read
by the engine's seeding. Units: ns, pF, pJ, um; g and p in units of tau.

    seed:   the reference inverter (objective, wn, wp, the FO4 runs that chose them)
    stages: name -> units (unit widths), notes, fits[view][corner][input] ->
            c_in, rise/fall/mean {g, p, rms, worst_rel}, energy {e0, e1}, points {h, delay_*, energy_*}
    tau:    view -> corner -> {tau, p_inv}
"""
from __future__ import annotations

import functools
from pathlib import Path

import yaml

from .. import spec as S
from ..sim.ngspice import within


class TableError(S.EtchError, KeyError):
    """The fitted table lacks an entry the engine asks for, or cannot be read."""


def path() -> Path:
    return S.REPO / S.spec()["le"]["table"]


def _rounded(value):
    """Six significant digits: regeneration compares within a tolerance, not bit for bit."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {k: _rounded(v) for k, v in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(v) for v in value]
    return value


def dump(table: dict) -> str:
    head = ("# Logical-effort fit of EtchSizer's stages: written by `python -m etchsizer le`, read by\n"
            "# etchsizer.le (seed, engine). Units: ns, pF, pJ, um; g and p in units of tau.\n")
    return head + yaml.safe_dump(_rounded(table), sort_keys=False, width=110)


def load_text(text: str) -> dict:
    """A table from its text (what `dump` writes): the committed form, rounding included."""
    return yaml.safe_load(text)


def write(table: dict, where: Path | None = None) -> Path:
    where = Path(where or path())
    where.parent.mkdir(parents=True, exist_ok=True)
    where.write_text(dump(table))
    return where


@functools.lru_cache(maxsize=None)
def _read(where: str) -> dict:
    try:
        with open(where) as f:
            return yaml.safe_load(f)
    except OSError as err:
        raise TableError(f"the fitted table {where} cannot be read ({err.strerror}); "
                         f"run `python -m etchsizer le`") from None


def load(where: Path | None = None) -> dict:
    return _read(str(where or path()))


def fit(table: dict, stage: str, pin: str = "A", view: str | None = None, corner: str | None = None) -> dict:
    le = S.spec()["le"]
    view, corner = view or le["fit_view"], corner or le["fit_corner"]
    try:
        return table["stages"][stage]["fits"][view][corner][pin]
    except KeyError:
        raise TableError(f"the fitted table has no {view} fit of {stage}.{pin} at {corner}") from None


def tau(table: dict, view: str | None = None, corner: str | None = None) -> dict:
    le = S.spec()["le"]
    view, corner = view or le["fit_view"], corner or le["fit_corner"]
    try:
        return table["tau"][view][corner]
    except KeyError:
        raise TableError(f"the fitted table has no tau for the {view} view at {corner}") from None


def residual_tolerance(where: str) -> float | None:
    """The absolute tolerance of a fit's residual statistic at this leaf (spec le.fit_match.residual),
    or None for any other number."""
    res = S.spec()["le"]["fit_match"]["residual"]
    leaf = where.rsplit("/", 1)[-1]
    if leaf == "worst_rel":
        return res["worst_rel"]
    if leaf == "rms":
        return res["rms_energy"] if "/energy/" in where else res["rms_time"]
    return None


def differences(committed, regenerated, where: str = "") -> list:
    """Every leaf of two tables that differs: numbers beyond spec le.fit_match (a fit's residuals
    in absolute terms), anything else unequal, keys present in one only."""
    tol = S.spec()["le"]["fit_match"]
    if isinstance(committed, dict) and isinstance(regenerated, dict):
        out = [f"{where}/{k}: only in the {'committed' if k in committed else 'regenerated'} table"
               for k in sorted(set(committed) ^ set(regenerated), key=str)]
        for k in committed:
            if k in regenerated:
                out += differences(committed[k], regenerated[k], f"{where}/{k}")
        return out
    if isinstance(committed, list) and isinstance(regenerated, list):
        if len(committed) != len(regenerated):
            return [f"{where}: {len(committed)} entries committed, {len(regenerated)} regenerated"]
        return [d for i, (a, b) in enumerate(zip(committed, regenerated)) for d in differences(a, b, f"{where}[{i}]")]
    numbers = (int, float)
    if isinstance(committed, numbers) and isinstance(regenerated, numbers) and not isinstance(committed, bool):
        residual = residual_tolerance(where)
        if residual is not None:
            if abs(committed - regenerated) <= residual:
                return []
            return [f"{where}: committed {committed:.6g}, regenerated {regenerated:.6g} (abs {residual})"]
        if within(committed, regenerated, tol["rel"], tol["abs"]):
            return []
        return [f"{where}: committed {committed:.6g}, regenerated {regenerated:.6g} (rel {tol['rel']}, abs {tol['abs']})"]
    return [] if committed == regenerated else [f"{where}: committed {committed!r}, regenerated {regenerated!r}"]
