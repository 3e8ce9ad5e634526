"""The logical-effort stages: which topologies are characterised, which input is measured with
which side inputs tied, and their unit widths.

A stage's unit widths follow from the reference inverter (the seed: n width wn, p width wp) by
series depth: a device on a path of k devices of its kind from the output to its rail gets k
times the inverter's width of that kind, so every stage pulls up and down like the inverter
(the textbook sizing). The stage is then scaled down as a whole until each device fits one
finger of the row, and a device that falls below the kit's minimum is raised to it (the notes
say so): the stage's own g is then fitted as it is drawn, with those widths.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from .. import spec as S
from ..cell import Cell, legal_width
from ..cells.inv import inverter
from ..cells.inv_tg import inv_tg
from ..cells.nand2 import nand2
from ..cells.nor2 import nor2
from ..cells.tinv import tinv


class StageError(S.EtchError, ValueError):
    """A stage name, input or topology the stage catalogue does not know."""


@dataclass(frozen=True)
class StageKind:
    name: str
    build: Callable[[dict], Cell]   # {device: finger width um} -> Cell
    measured: dict                  # measured input -> {other input: "vdd" | "0"} (non-controlling ties)
    drawable: bool                  # the stick drawer draws it: fitted on its RC extraction too
    paired: tuple = ()              # device groups sharing gate columns: folded into as many fingers each


KINDS = {
    "inv": StageKind("inv", lambda w: inverter(w["MN"], w["MP"], func="le_inv"), {"A": {}}, True, (("MN", "MP"),)),
    "nand2": StageKind("nand2", lambda w: nand2(w["MNA"], w["MPA"]),
                       {"A": {"B": "vdd"}, "B": {"A": "vdd"}}, True),
    "nor2": StageKind("nor2", lambda w: nor2(w["MNA"], w["MPA"]),
                      {"A": {"B": "0"}, "B": {"A": "0"}}, True),
    "tinv": StageKind("tinv", tinv, {"A": {"CLK": "vdd", "CLKB": "0"}}, True),
    "inv_tg": StageKind("inv_tg", inv_tg, {"A": {"CLK": "vdd", "CLKB": "0"}}, True),
}


def kind(name: str) -> StageKind:
    if name not in KINDS:
        raise StageError(f"no logical-effort stage '{name}'; the catalogue has {sorted(KINDS)}")
    return KINDS[name]


def _probe(stage: StageKind) -> Cell:
    """The stage's topology (device names, kinds, nets) at placeholder widths."""
    class AnyWidth(dict):
        def __missing__(self, key):
            return 1.0
    return stage.build(AnyWidth())


def device_kinds(name: str) -> dict:
    """{device: "n" | "p"} of stage `name`."""
    return {d.name: d.kind for d in _probe(kind(name)).devices}


def series_depth(cell: Cell) -> dict:
    """{device: longest output-to-rail path (in devices of its kind) through it}."""
    sup = S.spec()["library"]["supplies"]
    rails = {"n": sup["ground"], "p": sup["power"]}
    depth = {}
    for out in cell.outputs:
        for kind_, rail in rails.items():
            devs = [d for d in cell.devices if d.kind == kind_]
            for path in _paths(devs, out, rail, ()):
                for dev in path:
                    depth[dev] = max(depth.get(dev, 0), len(path))
    missing = [d.name for d in cell.devices if d.name not in depth]
    if missing:
        raise StageError(f"{cell.name}: devices {missing} lie on no path from an output to its rail")
    return depth


def _paths(devs, node: str, rail: str, used: tuple):
    """Simple paths (tuples of device names) from `node` to `rail` through `devs`."""
    if node == rail:
        yield used
        return
    for d in devs:
        if d.name in used or node not in (d.d, d.s):
            continue
        yield from _paths(devs, d.s if node == d.d else d.d, rail, used + (d.name,))


def unit_widths(name: str, wn: float, wp: float) -> tuple[dict, list]:
    """({device: finger width um}, notes) of stage `name` on the reference inverter (wn, wp)."""
    from ..layout.stick import finger_limits
    devs = S.spec()["devices"]
    probe = _probe(kind(name))
    depth = series_depth(probe)
    raw = {d.name: depth[d.name] * (wn if d.kind == "n" else wp) for d in probe.devices}
    limits = finger_limits()
    scale = min([1.0] + [limits[d.kind] / raw[d.name] for d in probe.devices])
    widths, notes = {}, []
    for d in probe.devices:
        w, why = legal_width(d.kind, S.snap(raw[d.name] * scale, devs["width_grid"]))
        if why:
            notes.append(f"{name}.{d.name}: {why}")
        widths[d.name] = w
    if scale < 1.0:
        notes.insert(0, f"{name}: scaled by {scale:.3f} so every device fits one finger")
    return widths, notes


def unit_cell(name: str, wn: float, wp: float) -> Cell:
    widths, _ = unit_widths(name, wn, wp)
    return kind(name).build(widths).validate()
