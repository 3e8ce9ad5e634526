"""Clocked (tristate) inverter: the latch's gated stage. Y = ~A while CLK is high (CLKB low), else Y floats.

Series stacks, the clock devices next to the output (the data input settles first, so the clock
edge sees a precharged stack). Its clock gate column is split (CLK on the n row, CLKB on the p row);
at the stage's widths the column has no room for both contacts, so CLKB's sits beside it, past Y.
The inverter driving a transmission gate (inv_tg.py) is the same stick with its middle nodes joined.
"""
from ..cell import Cell, Contact, Device, Stick, Wire


def clocked_stage(w: dict, names: dict, middle: tuple, func: str, notes: str) -> Cell:
    """A-input devices then CLK / CLKB devices towards Y, in series through the `middle` (n, p) nodes.
    names: role ("n data", "n clock", "p data", "p clock") -> device name, in the netlist's device
    order; widths `w` by device name."""
    mn, mp = middle
    roles = {"n data": ("n", mn, "A", "VGND"), "n clock": ("n", "Y", "CLK", mn),
             "p data": ("p", mp, "A", "VPWR"), "p clock": ("p", "Y", "CLKB", mp)}
    devices = tuple(Device(name, roles[role][0], d=roles[role][1], g=roles[role][2], s=roles[role][3], w=w[name])
                    for role, name in names.items())
    nd, nc, pd, pc = (names[r] for r in roles)
    joined = (Wire(mn, ((2, "n"), (2, "p"))),) if mn == mp else ()
    stick = Stick(n_row=("VGND", nd, mn, nc, "Y", None, None),
                  p_row=("VPWR", pd, mp, pc, "Y", None, None), anchor="rail", levels=("a", "c"),
                  contacts=(Contact("A", 1, "a"), Contact("CLK", 3, "a", "n"), Contact("CLKB", 3, "c", "p", at=5)),
                  wires=joined + (Wire("Y", ((4, "n"), (4, "p"))),))
    return Cell(func=func, inputs=("A", "CLK", "CLKB"), outputs=("Y",),
                logic={"Y": "~A"}, devices=devices, stick=stick, notes=notes)


def tinv(widths: dict, func: str = "le_tinv") -> Cell:
    """widths: {device name: finger width um} for MNA, MNC, MPA, MPC (one finger each)."""
    return clocked_stage(widths, {"n data": "MNA", "n clock": "MNC", "p data": "MPA", "p clock": "MPC"},
                         ("n1", "p1"), func,
                         "logic holds with CLK=1, CLKB=0 (the stage enabled)")
