"""Schematic netlists: each cell as an Hdl21 module built from its width parameters.

This SPICE is the LVS reference and the pre-layout simulation netlist; it is built from the
cell's topology record and never from the layout.
"""
from __future__ import annotations

import io
from pathlib import Path

import hdl21 as h
from sky130_hdl21 import MosParams
from sky130_hdl21 import primitives as prim

from ..cell import Cell, model_name

# Models sky130-hdl21 does not carry (Magic's name for narrow nfets under areaid.sc).
_EXTRA = {}


def _model_module(model: str):
    for mod in (prim.NMOS_1p8V_STD, prim.PMOS_1p8V_HIGH, prim.PMOS_1p8V_STD):
        if mod.name == model:
            return mod
    if model not in _EXTRA:
        _EXTRA[model] = h.ExternalModule(
            name=model, port_list=[h.Inout(name=n) for n in "dgsb"], paramtype=MosParams)
    return _EXTRA[model]


def module(cell: Cell) -> h.Module:
    """Hdl21 module of the cell; ports in the cell's port order, devices with m = fingers.

    Widths are checked first (spice and write come through here): the schematic must state
    the widths the layout can draw, or LVS compares against a device that cannot exist."""
    cell.validate()
    m = h.Module(name=cell.name)
    nets = {}
    for port in cell.ports:
        sig = h.Input(name=port) if port in cell.inputs else (
            h.Output(name=port) if port in cell.outputs else h.Inout(name=port))
        nets[port] = m.add(sig)
    for dev in cell.devices:
        for node in (dev.d, dev.g, dev.s):
            if node not in nets:
                nets[node] = m.add(h.Signal(name=node))
    sup = dict(n=nets[cell.ports[-1]], p=nets[cell.ports[-2]])     # VNB, VPB
    for dev in cell.devices:
        params = MosParams(w=dev.w, l=_length(), m=dev.nf)
        mod = _model_module(model_name(dev.kind, dev.w, cell.pfet))
        inst = mod(params)(d=nets[dev.d], g=nets[dev.g], s=nets[dev.s], b=sup[dev.kind])
        m.add(inst, name=dev.name)
    return m


def _length() -> float:
    from .. import spec as S
    return S.spec()["devices"]["length"]


def spice(cell: Cell) -> str:
    buf = io.StringIO()
    h.netlist(module(cell), buf, fmt="spice")
    return buf.getvalue()


def write(cell: Cell, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice(cell))
    return path
