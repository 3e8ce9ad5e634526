"""A cell as data: transistor topology with widths, and the stick diagram that lays it out.

The topology is the schematic (LVS reference); the stick is only a placement of the same
devices (Euler-ordered gate columns per row, shared diffusion between neighbours, li1 tracks
through the channel). LVS then proves that the drawn stick realises the topology.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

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
class Contact:
    """A poly contact on gate entry `col` (odd) at channel level `level`. `part` says which part of
    the column it lands on: "np" a gate running through both rows, "n" or "p" one part of a split
    column (its n and p gates on different nets). `at` puts the contact beside its column, on entry
    `at`, joined to the gate by a poly stub along the level (where the column has no room for it)."""
    net: str
    col: int
    level: str
    part: str = "np"
    at: int | None = None

    @property
    def pad_col(self) -> int:
        return self.col if self.at is None else self.at


@dataclass(frozen=True)
class Wire:
    """A rectilinear path through (entry, level) points on li1 or met1. A level is a channel level
    name, or "n"/"p" for the diffusion contact of that row at a diffusion entry (even). A met1 wire
    (a jumper) gets an mcon on the li1 below at each point listed in `vias` (default: both ends)."""
    net: str
    points: tuple
    layer: str = "li1"
    vias: tuple | None = None


@dataclass(frozen=True)
class Jog:
    """Poly joining the n part of split gate entry `n_col` to the p part of split entry `p_col`,
    running across the channel at `level`: one way to cross a clock pair."""
    net: str
    n_col: int
    p_col: int
    level: str


@dataclass(frozen=True)
class Stick:
    """Rows read left to right: diffusion net, device name, diffusion net, device name, ...

    Each device name stands for one finger. A `None` diffusion entry is a diffusion break; a `None`
    device entry is a gate column empty in that row. Both rows have the same number of entries so
    that gate columns line up.

    Two drawers read it (etchsizer.layout):
      anchor "channel" (stick.py): diffusion hangs from the channel, one fixed column pitch;
        gate_contacts: net -> diffusion-column index where its poly contact sits in the channel;
        channel_tracks: (net, first diffusion column, last diffusion column) li1 joins.
      anchor "rail" (rowcell.py): diffusion grows from the rail side; columns are compacted from the
        rules; the channel holds the named `levels` (bottom to top) carrying `contacts`, `wires`
        (li1 tracks, straps that stop short, doglegs, met1 jumpers) and poly `jogs`.
    """
    n_row: tuple
    p_row: tuple
    gate_contacts: dict = field(default_factory=dict)
    channel_tracks: tuple = ()
    anchor: str = "channel"
    levels: tuple = ()
    contacts: tuple = ()
    wires: tuple = ()
    jogs: tuple = ()


@dataclass(frozen=True)
class Latch:
    """A level-sensitive latch: `output` follows `data` while `enable` is at `active`, else holds."""
    data: str
    enable: str
    active: int
    output: str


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
    latch: Latch | None = None   # a sequential cell's behaviour (its `logic` is then empty)
    kit_func: str = ""           # the kit cell it is compared with, when its function name differs

    @property
    def kit_like(self) -> str:
        return self.kit_func or self.func

    @property
    def sequential(self) -> bool:
        return self.latch is not None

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
