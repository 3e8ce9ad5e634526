"""Clocked (tristate) inverter: the latch's gated stage. Y = ~A while CLK is high (CLKB low), else Y floats.

Series stacks, the clock devices next to the output (the data input settles first, so the clock
edge sees a precharged stack). Its clock gate column is split (CLK on the n row, CLKB on the p row):
the stick drawer cannot draw split gates yet, so this stage is fitted on its schematic only.
"""
from ..cell import Cell, Device, Stick


def tinv(widths: dict, func: str = "le_tinv") -> Cell:
    """widths: {device name: finger width um} for MNA, MNC, MPA, MPC (one finger each)."""
    w = widths
    devices = (
        Device("MNA", "n", d="n1", g="A", s="VGND", w=w["MNA"]),
        Device("MNC", "n", d="Y", g="CLK", s="n1", w=w["MNC"]),
        Device("MPA", "p", d="p1", g="A", s="VPWR", w=w["MPA"]),
        Device("MPC", "p", d="Y", g="CLKB", s="p1", w=w["MPC"]),
    )
    stick = Stick(n_row=("VGND", "MNA", "n1", "MNC", "Y"), p_row=("VPWR", "MPA", "p1", "MPC", "Y"),
                  gate_contacts={"A": 0})
    return Cell(func=func, inputs=("A", "CLK", "CLKB"), outputs=("Y",),
                logic={"Y": "~A"}, devices=devices, stick=stick,
                notes="logic holds with CLK=1, CLKB=0 (the stage enabled)")
