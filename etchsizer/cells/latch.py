"""Level-sensitive latches: a clocked-inverter input, a clocked-inverter keeper and an output
inverter, with the clock inverted inside (12 devices).

    D --[tinv: opens on the active level]-- X --[inv]-- Q
                         X --[tinv keeper: opens on the other level]-- Q

The clock pin drives the clock inverter (its output is the other phase) and one device of each
clocked inverter. lat_p (GATE, transparent while GATE = 1) and lat_n (GATE_N, transparent while
GATE_N = 0) are one topology with the phases exchanged.

The stick (one diffusion strip per row, rail-anchored drawer):

    n  I [ck] VGND [d D] n1 [c  ] X [fc ] n2 [fb Q] VGND [o X] Q
    p  I [ck] VPWR [d D] p1 [c  ] X [fc ] p2 [fb Q] VPWR [o X] Q

Entries 5 and 7 are the crossed clock pair: the input stage's n gate (`tin_n`) on the n part of
5 runs by a poly jog to the p part of 7; the input stage's p gate (`tin_p`) on the p part of 5
crosses over the jog on li1 to the n part of 7. X's two diffusion contacts are joined by a met1
jumper over that li1, which carries X on to the output inverter's gate, contacted on a level of its
own ("x"): the wider output devices hold their gate contact higher than the clock pair's.
"""
from __future__ import annotations

from ..cell import Cell, Contact, Device, Jog, Latch, Stick, Wire


def latch_cell(active: int, widths: dict, drive: int = 1) -> Cell:
    """widths: {device: finger width um} for MNck MPck MNd MPd MNc MPc MNfc MPfc MNfb MPfb MNo MPo."""
    pin = "GATE" if active else "GATE_N"
    inner = "GATE_B" if active else "GATE_P"       # the clock inverter's output: the other phase
    tin_n, tin_p = (pin, inner) if active else (inner, pin)   # gates of the input stage's clock devices
    w = widths
    dev = lambda name, kind, d, g, s: Device(name, kind, d=d, g=g, s=s, w=w[name])
    devices = (
        dev("MNck", "n", inner, pin, "VGND"), dev("MPck", "p", inner, pin, "VPWR"),
        dev("MNd", "n", "n1", "D", "VGND"), dev("MPd", "p", "p1", "D", "VPWR"),
        dev("MNc", "n", "X", tin_n, "n1"), dev("MPc", "p", "X", tin_p, "p1"),
        dev("MNfc", "n", "X", tin_p, "n2"), dev("MPfc", "p", "X", tin_n, "p2"),
        dev("MNfb", "n", "n2", "Q", "VGND"), dev("MPfb", "p", "p2", "Q", "VPWR"),
        dev("MNo", "n", "Q", "X", "VGND"), dev("MPo", "p", "Q", "X", "VPWR"),
    )
    n_row = (inner, "MNck", "VGND", "MNd", "n1", "MNc", "X", "MNfc", "n2", "MNfb", "VGND", "MNo", "Q")
    p_row = (inner, "MPck", "VPWR", "MPd", "p1", "MPc", "X", "MPfc", "p2", "MPfb", "VPWR", "MPo", "Q")
    # The clock pin's contact on entry 1 sits on the level of the track its net takes to entry 5.
    pin_level = "a" if pin == tin_n else "c"
    start = {tin_n: 1 if pin == tin_n else 0, tin_p: 1 if pin == tin_p else 0}
    stick = Stick(
        n_row=n_row, p_row=p_row, anchor="rail", levels=("a", "x", "b", "c"),
        contacts=(Contact(pin, 1, pin_level), Contact("D", 3, "b"),
                  Contact(tin_n, 5, "a", "n"), Contact(tin_p, 5, "c", "p"),
                  Contact(tin_p, 7, "a", "n"), Contact("Q", 9, "c"), Contact("X", 11, "x")),
        wires=(Wire(inner, ((0, "n"), (0, "p"))),
               Wire(tin_n, ((start[tin_n], "a"), (5, "a"))),
               Wire(tin_p, ((start[tin_p], "c"), (5, "c"))),
               Wire(tin_p, ((5, "c"), (6, "c"), (6, "a"), (7, "a"))),
               Wire("X", ((6, "n"), (6, "p")), layer="met1"),
               Wire("X", ((6, "x"), (11, "x")), layer="met1", vias=((11, "x"),)),
               Wire("Q", ((12, "n"), (12, "p"))),
               Wire("Q", ((9, "c"), (12, "c")))),
        jogs=(Jog(tin_n, 5, 7, "b"),),
    )
    func = f"lat_{'p' if active else 'n'}_{drive}"
    return Cell(func=func, inputs=("D", pin), outputs=("Q",), logic={}, devices=devices, stick=stick,
                latch=Latch(data="D", enable=pin, active=active, output="Q"),
                kit_func=f"dlxt{'p' if active else 'n'}_{drive}")


def lat(active: int, drive: int = 1) -> Cell:
    """Library latch of drive k, its widths from the logical-effort engine (etchsizer.le.seed)."""
    from ..le import seed
    sizing = seed.latch_widths(drive)
    cell = latch_cell(active, sizing.widths, drive)
    from dataclasses import replace
    return replace(cell, notes="; ".join(sizing.notes))
