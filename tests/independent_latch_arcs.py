"""Plain ngspice decks for the latches' Liberty arcs, written here and sharing no code with the
characteriser (etchsizer.views.sequential): its own deck text and measures (differences taken in
the deck, the enable's delays from either edge), one copy per session, ngspice's default solver
under its own step control, and its own hold of an opaque state for leakage (.ic on Q, read after
release, where the characteriser reads a DC point with a switch closed).

The quantities are the ones the Liberty entries are defined as (the characteriser's module
docstring): 50 % delays, 20-80 % transitions over slew_derate, linear full-swing input ramps
centred on their 50 % time, a bare capacitor on Q, each event's figures over a window of
`liberty.latch.window` centred on it, energy from the copy's own supply (VPWR and VPB) less
C V^2 / 2 of the load when Q switches, pin capacitance as the charge the pin's source drives over
its window / VDD, leakage at the quiet state named by the `when` string.

Each copy of a latch starts transparent with D = Q = 0 and runs through these events, one
window each. The order is the one the characteriser's docstring defines, as part of the
definition: the stack nodes between an input stage's series devices float while the latch is
opaque, and their voltage when D moves, so D's own internal power, follows the history (with one
more close-open cycle of the enable before D's opaque rise, lat_n_1's D rise_power at ss moves
1 %, from a stack node at 0.69 V instead of 0.72 V):

    0 D rises (open)        Q rises: Q's arc related D, D rise_capacitance
    1 D falls (open)        Q falls: the same, fall
    2 enable closes         D = Q = 0: the enable pin's power and capacitance on its closing edge
    3 D rises (opaque)      Q stays 0: D's pin rise_power
    4 enable opens          Q rises: Q's arc related to the enable
    5 enable closes         (D = Q = 1)
    6 D falls (opaque)      Q stays 1: D's pin fall_power
    7 enable opens          Q falls: Q's arc related to the enable
    8 enable closes         (D = Q = 0)
    9 enable opens          D = Q = 0: the enable pin's power and capacitance on its opening edge

The enable's delays are measured from its crossing in each direction (the latest one before Q's
move), so the figure read is the one of the edge the Liberty timing_type names.

Leakage: one copy per `when` state, D and the enable held at its levels, Q set to its level by
.ic while the DC point is found, then free; the supply current is read once the copy has settled,
where Q must still hold (the forced DC point itself is not the state's leakage: the .ic holds Q
against the output stage's off device, whose current then bypasses the supply).
"""
from __future__ import annotations

import re
from pathlib import Path

import plain_ngspice

from etchsizer.sim import models
from etchsizer import spec as S

OPEN, CLOSE = "open", "close"
EVENTS = (("d", 1), ("d", 0), ("en", CLOSE), ("d", 1), ("en", OPEN),
          ("en", CLOSE), ("d", 0), ("en", OPEN), ("en", CLOSE), ("en", OPEN))
Q_AFTER = (1, 0, 0, 0, 1, 1, 1, 0, 0, 0)
D_ARC = {"rise": 0, "fall": 1}                 # Q's edge -> the event of the D arc
EN_ARC = {"rise": 4, "fall": 7}                # Q's edge -> the event of the enable arc
EN_PIN = {CLOSE: 2, OPEN: 9}                   # the enable pin's quiet edges (D = Q = 0)
D_PIN = {"rise": 3, "fall": 6}                 # D's quiet edges (opaque, Q steady)
EDGES = ("rise", "fall")
# The arc decks' step control: ngspice's default solver, a 0.05 ns ceiling and tolerances tighter
# than its defaults (reltol 1e-3 and chgtol 1e-14 leave Q's 20-80 % transitions 10-15 % long on a
# fast edge). Delays, transitions, energies and charges come within 0.15 % of a run at a 2 ps ceiling
# with reltol 1e-6 and chgtol 1e-18 (0.75 s a copy against 7 s).
MAX_STEP = 0.05                                 # ns
TRAN_OPTIONS = "reltol=1e-5 chgtol=1e-17"
# Leakage: after the .ic is released the latch's floating stack nodes settle within a few windows
# (at ss_cold the supply current moves 0.3 % from one window to ten, and not from ten to a hundred):
# it is averaged over the second half of QUIET windows.
QUIET = 10


def _ch() -> dict:
    return S.spec()["characterisation"]


def _latch_spec() -> dict:
    return S.spec()["liberty"]["latch"]


def window() -> float:
    return float(_latch_spec()["window"])


def centre(e: int) -> float:
    """ns: the 50 % time of event e, in the middle of its window."""
    return (e + 0.5) * window()


def starts(e: int) -> float:
    return e * window()


def ends(e: int) -> float:
    return (e + 1) * window()


def full_swing(slew: float) -> float:
    """ns rail to rail of a linear ramp whose slew_lower-slew_upper time is `slew` (over the derate)."""
    ch = _ch()
    return slew * ch["slew_derate"] / (ch["slew_upper"] - ch["slew_lower"])


def levels(active: int) -> dict:
    """Enable level for open and close."""
    return {OPEN: active, CLOSE: 1 - active}


def enable_levels(active: int) -> list:
    """The enable's level after each event, starting from open."""
    out, level = [], active
    for sig, v in EVENTS:
        if sig == "en":
            level = levels(active)[v]
        out.append(level)
    return out


def d_levels() -> list:
    out, level = [], 0
    for sig, v in EVENTS:
        if sig == "d":
            level = v
        out.append(level)
    return out


def pwl(start: int, after: list, ramp: float, vdd: float) -> str:
    """Piecewise-linear text of a signal at `start` that takes level after[e] at event e, each
    ramp `ramp` ns long centred on the event's 50 % time."""
    pts, level = [(0.0, start)], start
    for e, new in enumerate(after):
        if new != level:
            pts += [(centre(e) - ramp / 2, level), (centre(e) + ramp / 2, new)]
            level = new
    return " ".join(f"{t:.9g}n {v * vdd:.9g}" for t, v in pts)


def header(corner: str, netlist, options: str = "") -> list:
    lib, section = models.library(corner)
    return [f".lib {lib} {section}", f".temp {S.corner(corner)['temp']}", f".include {netlist}",
            f".option gmin={_latch_spec()['gmin']:g} {options}".rstrip()]


def instance(dut, latch, k: str) -> str:
    """Copy k: its supply on vdd_k (VPWR and VPB), D on d_k, the enable on en_k, Q on q_k."""
    sup = S.spec()["library"]["supplies"]
    nets = {sup["power"]: f"vdd_{k}", sup["nwell"]: f"vdd_{k}", sup["ground"]: "0", sup["pwell"]: "0",
            latch.data: f"d_{k}", latch.enable: f"en_{k}", latch.output: f"q_{k}"}
    nets = {p.upper(): n for p, n in nets.items()}
    assert set(nets) == {p.upper() for p in dut.ports}, (dut.ports, sorted(nets))
    return f"x_{k} {' '.join(nets[p.upper()] for p in dut.ports)} {dut.subckt}"


def last_enable_edge(active: int, direction: str, e: int) -> int:
    """The latest event at or before e where the enable moves in `direction` ('rise'/'fall')."""
    en = enable_levels(active)
    before = [active] + en[:-1]
    moves = [k for k in range(e + 1) if en[k] != before[k] and (en[k] > before[k]) == (direction == "rise")]
    return moves[-1]


def copy_lines(dut, latch, k: str, slew: float, load: float, vdd: float) -> list:
    ch = _ch()
    mid, lo, hi = (f"{ch[key] * vdd:.9g}" for key in ("delay_threshold", "slew_lower", "slew_upper"))
    ramp = full_swing(slew)
    ws = lambda e: f"{starts(e):.9g}n"
    we = lambda e: f"{ends(e):.9g}n"
    lines = [f"vdd_{k} vdd_{k} 0 {vdd:.9g}",
             f"vd_{k} d_{k} 0 pwl({pwl(0, d_levels(), ramp, vdd)})",
             f"ven_{k} en_{k} 0 pwl({pwl(latch.active, enable_levels(latch.active), ramp, vdd)})",
             instance(dut, latch, k),
             f"cq_{k} q_{k} 0 {load:.9g}p"]
    for edge in EDGES:
        e = D_ARC[edge]
        lines.append(f".meas tran dq_{edge}_{k} trig v(d_{k}) val={mid} {edge}=1 td={ws(e)} "
                     f"targ v(q_{k}) val={mid} {edge}=1 td={ws(e)}")
        for trig_edge in EDGES:
            e_trig = last_enable_edge(latch.active, trig_edge, EN_ARC[edge])
            lines.append(f".meas tran gq_{trig_edge}_{edge}_{k} trig v(en_{k}) val={mid} {trig_edge}=1 "
                         f"td={ws(e_trig)} targ v(q_{k}) val={mid} {edge}=1 td={ws(EN_ARC[edge])}")
        for arc, e in (("d", D_ARC[edge]), ("g", EN_ARC[edge])):
            first, second = (lo, hi) if edge == "rise" else (hi, lo)
            lines.append(f".meas tran t{arc}_{edge}_{k} trig v(q_{k}) val={first} {edge}=1 td={ws(e)} "
                         f"targ v(q_{k}) val={second} {edge}=1 td={ws(e)}")
    for e in range(len(EVENTS)):
        lines.append(f".meas tran qend{e}_{k} find v(q_{k}) at={we(e)}")
    for e in sorted({*D_ARC.values(), *EN_ARC.values(), *EN_PIN.values(), *D_PIN.values()}):
        lines.append(f".meas tran supply{e}_{k} integ i(vdd_{k}) from={ws(e)} to={we(e)}")
    for e in D_ARC.values():
        lines.append(f".meas tran dcharge{e}_{k} integ i(vd_{k}) from={ws(e)} to={we(e)}")
    for e in EN_PIN.values():
        lines.append(f".meas tran encharge{e}_{k} integ i(ven_{k}) from={ws(e)} to={we(e)}")
    return lines


def deck(dut, latch, corner: str, copies: dict, max_step: float) -> str:
    """copies: {name: (slew ns, load pF)}."""
    vdd = S.corner(corner)["vdd"]
    lines = [f"* independent Liberty arcs of {dut.subckt} at {corner}",
             *header(corner, dut.netlist, TRAN_OPTIONS)]
    for k, (slew, load) in copies.items():
        lines += copy_lines(dut, latch, k, slew, load, vdd)
    lines += [f".tran {max_step:.9g}n {ends(len(EVENTS) - 1):.9g}n 0 {max_step:.9g}n", ".end", ""]
    return "\n".join(lines)


def figures(m: dict, latch, k: str, load: float, vdd: float) -> dict:
    """Figures of copy k named by Liberty entry: ("Q", related pin, table) for Q's arcs (the enable's
    delays under each trigger direction: ("Q", enable, "cell_rise", "on rise")), (pin, table) for
    pin power and capacitance; ns, pF, pJ. "settled": Q's level after each event / VDD."""
    g = lambda name: m[f"{name}_{k}"]
    derate = _ch()["slew_derate"]
    half_cv2 = 0.5 * load * vdd ** 2
    energy = lambda e: -g(f"supply{e}") * vdd * 1e12
    f = {}
    for edge in EDGES:
        f[("Q", latch.data, f"cell_{edge}")] = g(f"dq_{edge}") * 1e9
        f[("Q", latch.data, f"{edge}_transition")] = g(f"td_{edge}") * 1e9 / derate
        f[("Q", latch.data, f"{edge}_power")] = energy(D_ARC[edge]) - half_cv2
        for trig_edge in EDGES:
            f[("Q", latch.enable, f"cell_{edge}", f"on {trig_edge}")] = g(f"gq_{trig_edge}_{edge}") * 1e9
        f[("Q", latch.enable, f"{edge}_transition")] = g(f"tg_{edge}") * 1e9 / derate
        f[("Q", latch.enable, f"{edge}_power")] = energy(EN_ARC[edge]) - half_cv2
        f[(latch.data, f"{edge}_power")] = energy(D_PIN[edge])
    f[(latch.data, "rise_capacitance")] = -g(f"dcharge{D_ARC['rise']}") / vdd * 1e12
    f[(latch.data, "fall_capacitance")] = g(f"dcharge{D_ARC['fall']}") / vdd * 1e12
    # the enable's edges by direction: which of its quiet events rises depends on the active level
    en_rises = {OPEN: latch.active == 1, CLOSE: latch.active == 0}
    for what, e in EN_PIN.items():
        edge = "rise" if en_rises[what] else "fall"
        sign = -1 if edge == "rise" else 1
        f[(latch.enable, f"{edge}_capacitance")] = sign * g(f"encharge{e}") / vdd * 1e12
        f[(latch.enable, f"{edge}_power")] = energy(e)
    for pin in (latch.data, latch.enable):
        f[(pin, "capacitance")] = (f[(pin, "rise_capacitance")] + f[(pin, "fall_capacitance")]) / 2
    f["settled"] = [g(f"qend{e}") / vdd for e in range(len(EVENTS))]
    return f


def run(deck_text: str, folder, name: str) -> dict:
    """plain_ngspice.run, refusing a run whose DC operating point did not converge (ngspice then
    starts from a pseudo-transient, not the DC state the copies and the leakage are read from)."""
    m = plain_ngspice.run(deck_text, folder, name)
    log = (Path(folder) / f"{name}.log").read_text()
    assert not OP_FAILED.search(log), f"{folder}/{name}.log: the DC operating point did not converge"
    return m


OP_FAILED = re.compile(r"source stepping failed", re.I)


def unsettled(levels: list, margin: float) -> list:
    """Events after which Q (a fraction of VDD) is further than `margin` from the level it must
    have: a window too short for the corner, or a latch that did not do what the event asks."""
    return [e for e, (got, want) in enumerate(zip(levels, Q_AFTER)) if abs(got - want) > margin]


def run_arcs(dut, latch, corner: str, copies: dict, folder, max_step: float) -> dict:
    """{copy name: figures} of one deck."""
    vdd = S.corner(corner)["vdd"]
    m = run(deck(dut, latch, corner, copies, max_step), folder, "arcs")
    return {k: figures(m, latch, k, load, vdd) for k, (slew, load) in copies.items()}


# --------------------------------------------------------------------------- leakage
def state_of(when: str, latch) -> dict:
    """{pin: 0/1} of a Liberty `when` string over D, the enable and Q ("D&!GATE&Q")."""
    out = {}
    for term in when.split("&"):
        m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", term)
        assert m, f"`when` term {term!r} of {when!r} is not a pin or its negation"
        out[m.group(2)] = 0 if m.group(1) else 1
    assert set(out) == {latch.data, latch.enable, latch.output}, f"{when!r} does not name each pin once"
    return out


def leakage_deck(dut, latch, corner: str, states: dict) -> str:
    """states: {name: {pin: level}}. Q is set to its level by .ic (the DC point is found with it
    held there), then runs free for QUIET windows; the supply current is averaged over the second
    half, and Q read at the end."""
    vdd = S.corner(corner)["vdd"]
    quiet = QUIET * window()
    lines = [f"* independent leakage of {dut.subckt} at {corner}", *header(corner, dut.netlist)]
    for k, st in states.items():
        lines += [f"vdd_{k} vdd_{k} 0 {vdd:.9g}",
                  f"vd_{k} d_{k} 0 {st[latch.data] * vdd:.9g}",
                  f"ven_{k} en_{k} 0 {st[latch.enable] * vdd:.9g}",
                  instance(dut, latch, k),
                  f".ic v(q_{k})={st[latch.output] * vdd:.9g}",
                  f".meas tran il_{k} avg i(vdd_{k}) from={quiet / 2:.9g}n to={quiet:.9g}n",
                  f".meas tran q_{k} find v(q_{k}) at={quiet:.9g}n"]
    lines += [f".tran {window() / 100:.9g}n {quiet:.9g}n 0 {window() / 10:.9g}n", ".end", ""]
    return "\n".join(lines)


def run_leakage(dut, latch, corner: str, whens: list, folder) -> dict:
    """{when: (leakage nW, Q / VDD), settled after release}."""
    vdd = S.corner(corner)["vdd"]
    states = {f"s{n}": state_of(w, latch) for n, w in enumerate(whens)}
    m = run(leakage_deck(dut, latch, corner, states), folder, "leakage")
    return {w: (-m[f"il_s{n}"] * vdd * 1e9, m[f"q_s{n}"] / vdd) for n, w in enumerate(whens)}
