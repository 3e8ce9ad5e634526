"""A cell as data: transistor topology with widths, and the stick diagram that lays it out.

The topology is the schematic (LVS reference); the stick is only a placement of the same
devices (Euler-ordered gate columns per row, shared diffusion between neighbours, li1 tracks
through the channel). LVS then proves that the drawn stick realises the topology.
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from . import spec as S


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # "n" or "p"
    d: str
    g: str
    s: str
    w: float             # width of one finger, um
    nf: int = 1          # fingers, drawn side by side with shared diffusion

    @property
    def total_w(self) -> float:
        return round(self.w * self.nf, 6)


@dataclass(frozen=True)
class Stick:
    """Rows read left to right: diffusion net, device name, diffusion net, device name, ...

    Each device name stands for one finger. A `None` diffusion entry is a diffusion break.
    Both rows have the same number of entries so that gate columns line up.
    gate_contacts: net -> diffusion-column index where its poly contact sits in the channel.
    channel_tracks: (net, first diffusion column, last diffusion column) li1 joins.
    """
    n_row: tuple
    p_row: tuple
    gate_contacts: dict
    channel_tracks: tuple = ()


@dataclass(frozen=True)
class Cell:
    func: str                    # e.g. "inv_1": kit-style function_drive name
    inputs: tuple
    outputs: tuple
    logic: dict                  # output -> Verilog expression of the inputs
    devices: tuple
    stick: Stick
    pfet: str = "pfet"           # "pfet" (hvt, default) or an option name from the spec
    notes: str = ""

    @property
    def name(self) -> str:
        return S.cell_name(self.func)

    @property
    def ports(self) -> tuple:
        sup = S.spec()["library"]["supplies"]
        return (*self.inputs, *self.outputs, sup["power"], sup["ground"], sup["nwell"], sup["pwell"])

    def device(self, name: str) -> Device:
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise KeyError(f"{self.name}: stick names device '{name}', which the topology lacks")

    def validate(self) -> "Cell":
        for dev in self.devices:
            check_width(self.name, dev)
        return self


def check_width(cell: str, dev: Device) -> None:
    """Widths must be on the 5 nm grid and at least the template minimum for the device kind."""
    devs = S.spec()["devices"]
    kind = {"n": "nfet", "p": "pfet"}.get(dev.kind)
    if kind is None:
        raise S.SpecError(f"{cell}: device {dev.name} has kind '{dev.kind}', not 'n' or 'p'")
    w_min = devs[kind]["w_min"]
    if dev.w < w_min - 1e-9:
        raise S.SpecError(f"{cell}: device {dev.name} ({kind}) width {dev.w} um is below "
                          f"the minimum {w_min} um")
    if not S.on_grid(dev.w, devs["width_grid"]):
        raise S.SpecError(f"{cell}: device {dev.name} ({kind}) width {dev.w} um is off the "
                          f"{devs['width_grid']} um grid")
    if _in_model_gap(dev.kind, dev.w):
        nfet = devs["nfet"]
        raise S.SpecError(f"{cell}: device {dev.name} (nfet) width {dev.w} um has no model: Magic extracts it as "
                          f"{nfet['model']}, whose bins start at {nfet['model_w_min']} um")
    if dev.nf < 1 or int(dev.nf) != dev.nf:
        raise S.SpecError(f"{cell}: device {dev.name} has nf={dev.nf}; fingers must be a whole number >= 1")


def _in_model_gap(kind: str, w: float) -> bool:
    nfet = S.spec()["devices"]["nfet"]
    return kind == "n" and nfet["special_below"] - 1e-9 <= w < nfet["model_w_min"] - 1e-9


def legal_width(kind: str, w: float) -> tuple[float, str | None]:
    """(width, why it was changed or None): w raised to the device minimum, or past the nfet
    model gap to the smallest width a model covers."""
    devs = S.spec()["devices"]
    w_min = devs["nfet" if kind == "n" else "pfet"]["w_min"]
    if w < w_min - 1e-9:
        return w_min, f"{w:.3f} um raised to the {kind} minimum {w_min} um"
    if _in_model_gap(kind, w):
        w_model = devs["nfet"]["model_w_min"]
        return w_model, f"{w:.3f} um raised to {w_model} um: no nfet model covers it"
    return w, None


def model_name(kind: str, w: float, pfet_option: str = "pfet") -> str:
    """Model a device of this kind and finger width is netlisted as (Magic's extraction names)."""
    devs = S.spec()["devices"]
    if kind == "n":
        nfet = devs["nfet"]
        return nfet["special_model"] if w < nfet["special_below"] - 1e-9 else nfet["model"]
    pfet = devs["pfet"]
    if pfet_option == "pfet":
        return pfet["model"]
    if pfet_option not in pfet["options"]:
        raise S.SpecError(f"unknown pfet option '{pfet_option}'; the spec has {sorted(pfet['options'])}")
    return pfet["options"][pfet_option]


def logic_value(expr: str, values: dict) -> int:
    """Evaluate a cell's Verilog output expression (~ & | ^ and parentheses) for 0/1 inputs."""
    if "~~" in expr.replace(" ", "") or not re.fullmatch(r"[\w\s~&|^()]+", expr):
        raise S.SpecError(f"logic expression '{expr}' uses more than ~ & | ^ ( )")
    names = set(re.findall(r"[A-Za-z_]\w*", expr))
    if names - set(values):
        raise S.SpecError(f"logic expression '{expr}' names unknown inputs {sorted(names - set(values))}")
    # ~x -> (1-x): binds tighter than & ^ | in Python, as ~ does in Verilog
    py = re.sub(r"~\s*", "1-", expr)
    return int(eval(py, {"__builtins__": {}}, dict(values))) & 1
