"""Clocked (tristate) inverter: the latch's gated stage. Y = ~A while CLK is high (CLKB low), else Y floats.

Series stacks, the clock devices next to the output (the data input settles first, so the clock
edge sees a precharged stack). Its clock gate column is split (CLK on the n row, CLKB on the p row);
at the stage's widths the column has no room for both contacts, so CLKB's sits beside it, past Y.
"""
from ..cell import Cell, Contact, Device, Stick, Wire


def tinv(widths: dict, func: str = "le_tinv") -> Cell:
    """widths: {device name: finger width um} for MNA, MNC, MPA, MPC (one finger each)."""
    w = widths
    devices = (
        Device("MNA", "n", d="n1", g="A", s="VGND", w=w["MNA"]),
        Device("MNC", "n", d="Y", g="CLK", s="n1", w=w["MNC"]),
        Device("MPA", "p", d="p1", g="A", s="VPWR", w=w["MPA"]),
        Device("MPC", "p", d="Y", g="CLKB", s="p1", w=w["MPC"]),
    )
    stick = Stick(n_row=("VGND", "MNA", "n1", "MNC", "Y", None, None),
                  p_row=("VPWR", "MPA", "p1", "MPC", "Y", None, None), anchor="rail", levels=("a", "c"),
                  contacts=(Contact("A", 1, "a"), Contact("CLK", 3, "a", "n"), Contact("CLKB", 3, "c", "p", at=5)),
                  wires=(Wire("Y", ((4, "n"), (4, "p"))),))
    return Cell(func=func, inputs=("A", "CLK", "CLKB"), outputs=("Y",),
                logic={"Y": "~A"}, devices=devices, stick=stick,
                notes="logic holds with CLK=1, CLKB=0 (the stage enabled)")
