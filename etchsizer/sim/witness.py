"""Proof, read from a run, of the corner it ran at.

A deck labelled with a corner could load another corner's model section or temperature and still
pass a logic check: a latch holds its value at tt as at ss. So a check that claims a corner adds a
witness beside its circuit (nodes of its own, the circuit untouched) and reads it back:
  temperature  `temper` as ngspice held it, through a B source;
  supply       the deck's own supply node;
  models       the drain current of one nfet and one pfet of the spec's device models, W = 1 um,
               L the spec's, biased from that supply node (|Vgs| = |Vds| = the supply).
The currents depend on the model section, the temperature and the supply together; with the
temperature and supply read directly, a wrong section shows in the currents alone.

A corner's expected witness comes from a plain deck written here from spec.yaml's corner entry
alone: the kit's own untrimmed combined library and the corner's section, `.temp` and the supply,
none of the product's deck-head code. It runs once per corner in a process.
"""
from __future__ import annotations

import functools
import tempfile
from pathlib import Path

from .. import spec as S
from . import models
from . import ngspice as sim

FIGURES = ("temp", "vdd", "idn", "idp")
UNITS = {"temp": "C", "vdd": "V", "idn": "A", "idp": "A"}


class CornerError(S.EtchError, RuntimeError):
    """A run's witness is not its corner's: the deck ran with another corner's models,
    temperature or supply."""


def _tolerance() -> dict:
    return S.spec()["characterisation"]["corner_witness"]


def lines(supply_node: str, at: str) -> list[str]:
    """Witness elements on their own nodes, from `supply_node`, and its measures at time `at`."""
    devs, length = S.spec()["devices"], S.spec()["devices"]["length"]
    fet = f"w=1 l={sim.num(length)} nf=1"
    return [
        "* corner witness: temperature, supply, one nfet and one pfet on their own nodes",
        "bes_w_t es_w_t 0 v=temper",
        f"ves_w_n {supply_node} es_w_nd 0",
        f"xes_w_n es_w_nd {supply_node} 0 0 {devs['nfet']['model']} {fet}",
        "ves_w_p es_w_pd 0 0",
        f"xes_w_p es_w_pd 0 {supply_node} {supply_node} {devs['pfet']['model']} {fet}",
        f".meas tran es_w_temp find v(es_w_t) at={at}",
        f".meas tran es_w_vdd find v({supply_node}) at={at}",
        f".meas tran es_w_idn find i(ves_w_n) at={at}",
        f".meas tran es_w_idp find i(ves_w_p) at={at}",
    ]


def read(measures: dict) -> dict:
    """The witness figures of a run's measures."""
    try:
        return {f: float(measures[f"es_w_{f}"]) for f in FIGURES}
    except KeyError as err:
        raise CornerError(f"the run holds no corner witness ({err.args[0]} missing)") from None


def plain_deck(corner_name: str) -> str:
    """The witness alone at a corner, its lines written from spec.yaml's corner entry."""
    corner = S.corner(corner_name)
    path, _ = models.full_library(corner_name)
    return "\n".join([f"* corner witness at {corner_name}, from spec.yaml alone",
                      f".lib {path} {corner['section']}", f".temp {corner['temp']}",
                      f"vdd vdd 0 {corner['vdd']}", *lines("vdd", "1n"), ".tran 0.1n 1n", ".end"]) + "\n"


@functools.lru_cache(maxsize=None)
def expected(corner_name: str) -> dict:
    with tempfile.TemporaryDirectory(prefix=f"witness_{corner_name}_") as folder:
        return read(sim.run(plain_deck(corner_name), Path(folder), name="witness").measures)


def differences(got: dict, want: dict) -> list[str]:
    """Figures of `got` off `want`: temperature and supply beyond their absolute tolerance,
    currents beyond the relative one."""
    tol = _tolerance()
    out = []
    for f in FIGURES:
        g, w = got[f], want[f]
        off = abs(g - w) / abs(w) if f in ("idn", "idp") else abs(g - w)
        limit = tol["rel"] if f in ("idn", "idp") else tol[f"{f}_abs"]
        if off > limit:
            out.append(f"{f} {g:.6g} {UNITS[f]}, the corner's {w:.6g} {UNITS[f]}")
    return out


def problems(measures: dict, corner_name: str) -> list[str]:
    """What in a run's witness is not `corner_name`'s (empty when it ran at that corner)."""
    off = differences(read(measures), expected(corner_name))
    return [f"not run at {corner_name}: " + "; ".join(off)] if off else []


def require(measures: dict, corner_name: str, what: str) -> dict:
    """The run's witness figures, or CornerError naming what is off."""
    bad = problems(measures, corner_name)
    if bad:
        raise CornerError(f"{what}: {bad[0]}")
    return read(measures)
