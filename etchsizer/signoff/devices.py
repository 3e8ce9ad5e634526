"""The transistors of a netlist as it stands (a Magic RC extraction, or a schematic), counted the
same way for our cells and the kit's.

Magic writes one X line per finger (`X3 Q.t1 a_713_21.t2 VGND.t5 VNB.t5 sky130_fd_pr__nfet_01v8 ...
w=0.65 l=0.15`); Hdl21 writes one X line per device with `m=` fingers. Extresist splits every net
into sub-nodes (`GATE`, `GATE.n0`, `GATE.t1`) joined by resistors, so a terminal's net is found by
following the R elements from it, not from its name: whatever the sub-node naming, a node reached
through resistors from a port belongs to that port's net.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import spec as S
from ..sim import fo4
from ..sim import models


class DeviceError(S.EtchError, ValueError):
    """A netlist line this counter cannot read as a FET of the spec."""


@dataclass(frozen=True)
class Fet:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float             # um, one finger
    l: float             # um
    m: int               # fingers (parallel copies)

    @property
    def total_w(self) -> float:
        return self.w * self.m


@dataclass(frozen=True)
class Census:
    count: int           # fingers: Magic's device lines, or m summed over Hdl21's
    total_w: float       # um, every finger's width
    gate_w: float        # um, fingers whose gate is on the asked net


def _number(value: str, where: str) -> float:
    try:
        return float(value.strip("'\"{}"))
    except ValueError:
        raise DeviceError(f"{where}: '{value}' is not a number") from None


def _fet(tokens: list, where: str) -> Fet:
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    params = {k.lower(): v for k, v in params.items()}
    nodes = [t for t in tokens[1:] if "=" not in t]
    if len(nodes) != 5:
        raise DeviceError(f"{where}: '{tokens[0]}' has {len(nodes)} terminals and model; a FET has d g s b model")
    d, g, s, b, model = nodes
    for key in ("w", "l"):
        if key not in params:
            raise DeviceError(f"{where}: '{tokens[0]}' ({model}) has no {key}=")
    m = _number(params.get("m", "1"), where) * _number(params.get("mult", "1"), where)
    if m != int(m) or m < 1:
        raise DeviceError(f"{where}: '{tokens[0]}' has m={m}, not a whole number of fingers")
    return Fet(tokens[0], model, d, g, s, b, _number(params["w"], where), _number(params["l"], where), int(m))


def fets(netlist: Path, subckt: str) -> list[Fet]:
    """Every FET of `subckt`: X lines instantiating a FET model of the spec. Any other X or M line
    is an error (a hierarchical cell or a raw MOSFET would not be counted the same way)."""
    known = {name.lower() for name in models.devices()}
    out = []
    for line in fo4.body(netlist, subckt):
        tokens = fo4._tokens(line)
        kind = tokens[0][0].lower()
        if kind not in "xm":
            continue
        fet = _fet(tokens, f"{netlist}: .subckt {subckt}")
        if kind == "m" or fet.model.lower() not in known:
            raise DeviceError(f"{netlist}: '{tokens[0]}' instantiates {fet.model}, not a FET model of the spec "
                              f"({', '.join(sorted(known))})")
        out.append(fet)
    if not out:
        raise DeviceError(f"{netlist}: .subckt {subckt} holds no FET")
    return out


def nets(netlist: Path, subckt: str) -> dict:
    """{node: net}: nodes joined by R elements are one net, named by the port among them (else by
    the first node met). A C element joins nothing."""
    parent: dict = {}

    def root(node: str) -> str:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    ports = fo4.ports(netlist, subckt)
    for port in ports:
        root(port)
    for line in fo4.body(netlist, subckt):
        tokens = fo4._tokens(line)
        if tokens[0][0].lower() == "r":
            a, b = root(tokens[1]), root(tokens[2])
            if a != b:
                if b in ports and a in ports:
                    raise DeviceError(f"{netlist}: resistor {tokens[0]} shorts ports {a} and {b}")
                keep, drop = (b, a) if b in ports else (a, b)
                parent[drop] = keep
    return {node: root(node) for node in list(parent)}


def census(netlist: Path, subckt: str, gate_net: str) -> Census:
    """Fingers, their total width and the width of those gated by `gate_net` (a port)."""
    devices = fets(netlist, subckt)
    net_of = nets(netlist, subckt)
    if gate_net not in net_of:
        raise DeviceError(f"{netlist}: .subckt {subckt} has no port {gate_net}")
    gated = [f for f in devices if net_of.get(f.g, f.g) == gate_net]
    return Census(count=sum(f.m for f in devices),
                  total_w=round(sum(f.total_w for f in devices), 6),
                  gate_w=round(sum(f.total_w for f in gated), 6))
