"""Inverter driving a transmission gate (the chapter's slide 34): the latch's input path.
Y = ~A while the gate passes (CLK high, CLKB low).

The pass gate's column is split (CLK on the n row, CLKB on the p row); at the stage's widths the
column has no room for both contacts, so CLKB's sits beside it, past Y.
"""
from ..cell import Cell, Contact, Device, Stick, Wire


def inv_tg(widths: dict, func: str = "le_inv_tg") -> Cell:
    """widths: {device name: finger width um} for MN, MP (the inverter) and MTN, MTP (the pass gate)."""
    w = widths
    devices = (
        Device("MN", "n", d="X", g="A", s="VGND", w=w["MN"]),
        Device("MP", "p", d="X", g="A", s="VPWR", w=w["MP"]),
        Device("MTN", "n", d="Y", g="CLK", s="X", w=w["MTN"]),
        Device("MTP", "p", d="Y", g="CLKB", s="X", w=w["MTP"]),
    )
    stick = Stick(n_row=("VGND", "MN", "X", "MTN", "Y", None, None),
                  p_row=("VPWR", "MP", "X", "MTP", "Y", None, None), anchor="rail", levels=("a", "c"),
                  contacts=(Contact("A", 1, "a"), Contact("CLK", 3, "a", "n"), Contact("CLKB", 3, "c", "p", at=5)),
                  wires=(Wire("X", ((2, "n"), (2, "p"))), Wire("Y", ((4, "n"), (4, "p")))))
    return Cell(func=func, inputs=("A", "CLK", "CLKB"), outputs=("Y",),
                logic={"Y": "~A"}, devices=devices, stick=stick,
                notes="logic holds with CLK=1, CLKB=0 (the gate passing)")
