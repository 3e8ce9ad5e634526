"""Inverter driving a transmission gate (Digital System Clocking, ch. 7, Logical effort of gate driving a transmission gate): the latch's input path.
Y = ~A while the gate passes (CLK high, CLKB low).

The clocked inverter's stick (tinv.py) with its middle nodes joined into X: the pass gate's column
is split (CLK on the n row, CLKB on the p row), CLKB's contact beside it, past Y.
"""
from ..cell import Cell
from .tinv import clocked_stage


def inv_tg(widths: dict, func: str = "le_inv_tg") -> Cell:
    """widths: {device name: finger width um} for MN, MP (the inverter) and MTN, MTP (the pass gate)."""
    return clocked_stage(widths, {"n data": "MN", "p data": "MP", "n clock": "MTN", "p clock": "MTP"},
                         ("X", "X"), func,
                         "logic holds with CLK=1, CLKB=0 (the gate passing)")
