"""Liberty characterisation of a level-sensitive latch (NLDM), at one corner, from its RC extraction.

Every copy of the latch in a deck has its own ideal linear ramps on D and on the enable (20-80 %
slew s takes s / 0.6 rail to rail, as `liberty.full_ramp`), its own capacitor on Q and, in the
arc deck, its own supply (so its supply energy is its own). Every copy starts transparent, so the
DC operating point defines its state; the enable's active level is `Latch.active` (lat_p: GATE = 1,
lat_n: GATE_N = 0). Thresholds: spec `characterisation`; schedule and search: `liberty.latch`.

The arc deck: one copy per (slew, load) point of the cell's index, D and the enable both ramped
with that slew, through ten events one window apart:

    event  0 D rises (open)      D->Q rise: cell_rise, rise_transition, Q rise_power (related D),
                                 D rise_capacitance (at the pin-capacitance point)
           1 D falls (open)      D->Q fall: cell_fall, fall_transition, fall_power (related D),
                                 D fall_capacitance
           2 enable closes       Q stays 0: the enable pin's internal power on its closing edge, and
                                 its capacitance on that edge
           3 D rises (opaque)    Q stays 0: D's pin internal power, rise
           4 enable opens        Q rises: enable->Q cell_rise, rise_transition, rise_power
           5 enable closes       (Q holds 1)
           6 D falls (opaque)    Q stays 1: D's pin internal power, fall
           7 enable opens        Q falls: enable->Q cell_fall, fall_transition, fall_power
           8 enable closes       (D and Q 0)
           9 enable opens        Q stays 0: the enable pin's internal power and capacitance on its
                                 opening edge

Delays run from the input's 50 % point to Q's, transitions are Q's 20-80 % (over slew_derate),
pin capacitance is the charge the source drives into the pin over the edge's window / VDD.
Internal energy is the energy the copy's supply gives over the event's window, less C V^2 / 2 of
the load when Q switches (the switching energy a timer adds per toggle), as the combinational
cells' tables and the kit's own latches (Q's fall_power is negative at heavy loads in both).
Leakage: one more copy per state of (D, enable, Q), read at the DC operating point: transparent
with D = Q, and opaque with each stored Q against each D. An opaque latch has two DC
solutions: a switch ties Q to the rail of the stored value while the operating point is found (the
keeper then sets the storage node; the switch carries no current in a state the latch holds, and
Q's rail is the copy's own supply or ground, so no leakage path bypasses the supply), then opens,
and the state must still hold when the transient ends.

The constraint decks: setup and hold of D against the closing edge of the enable, for each D edge
over the spec's clock and data slews (`liberty.latch.constraint.slew_indexes`), and the enable's
minimum pulse width (its active level) over the clock slews, with Q on the load at
`constraint.load_index`. Each is a search between the spec's range ends, the larger end passing
and the smaller failing, one copy per problem per round, each round's point by false position on the
criterion's margin (Illinois, so the bracket closes from both sides; halving where a failure has
no figure), until the bracket is no wider than `resolution`, a count of rounds at most (`steps`,
else an error); the figure is the passing end of the last bracket, so it passes and `resolution`
less does not. The push-out criterion (the kit's violation_delay_degrade_pct) is `degrade`:

    setup  D's edge `offset` before the closing edge passes when Q takes D's new value (and ends
           within `degrade` x VDD of it) with a D->Q delay no more than (1 + degrade) times the
           delay at the range's passing end (D early enough that the latch is simply transparent)
    hold   D's edge `offset` after the closing edge (negative: before it) passes when Q, holding the
           value it had, never strays more than `degrade` x VDD from it
    pulse  an active pulse of the enable `width` long (50 % to 50 %), D changed while opaque before
           it, passes when Q takes D's new value (and ends within `degrade` x VDD of it) with an
           enable->Q delay no more than (1 + degrade) times the delay after a wide pulse; the figure
           is the larger of the two D edges'

    python -m etchsizer liberty             # every cell at every corner (etchsizer.views.liberty)
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec as S
from ..layout import stick as L
from ..sim import ngspice as sim
from . import liberty as lb

EDGES = ("rise", "fall")
ARC_EVENTS = 10


def _cfg() -> dict:
    return S.spec()["liberty"]["latch"]


class LatchError(lb.LibertyError):
    """A latch that cannot be characterised: a search range that does not bracket, a figure
    missing or not settled."""


# --------------------------------------------------------------------------- the latch's levels
def open_level(latch) -> int:
    return int(latch.active)


def enable_edge(latch, opening: bool) -> str:
    """'rise' or 'fall': the enable's edge that opens (or closes) the latch."""
    return "rise" if (opening == bool(latch.active)) else "fall"


def leakage_states(latch) -> list:
    """(D, open, Q) of every leakage state: transparent with Q = D, and opaque with each Q and D."""
    return [(d, True, d) for d in (1, 0)] + [(d, False, q) for q in (1, 0) for d in (1, 0)]


def when(latch, d: int, is_open: bool, q: int) -> str:
    """Liberty `when` of a leakage state, over the pins D, enable and Q (as the kit writes it)."""
    en = open_level(latch) if is_open else 1 - open_level(latch)
    term = lambda pin, v: pin if v else f"!{pin}"
    return "&".join((term(latch.data, d), term(latch.enable, en), term(latch.output, q)))


# --------------------------------------------------------------------------- ramps
def ramp_pwl(events, vdd: float, start: int) -> str:
    """PWL text of a 0/1 signal starting at `start` with edges [(t50 ns, level, full ramp ns)]:
    each ramp centred on its 50 % time."""
    n = sim.num
    points, level = [(0.0, start * vdd)], start
    for t50, new, ramp in events:
        if new == level:
            continue
        a, b = t50 - ramp / 2, t50 + ramp / 2
        if a <= points[-1][0]:
            raise LatchError(f"ramp at {t50} ns overlaps the edge before it")
        points += [(a, level * vdd), (b, new * vdd)]
        level = new
    return " ".join(f"{n(t)}n {n(v)}" for t, v in points)


def pulse_pwl(start_level: int, t_open: float, width: float, ramp: float, vdd: float, t_close_first: float,
              ramp_first: float) -> str:
    """The enable of a pulse copy: `start_level` (active) at t = 0, a closing ramp centred at
    `t_close_first`, then an active pulse whose edges' 50 % points are `width` apart from
    `t_open`. When the two ramps of the pulse overlap (a pulse shorter than a ramp) the signal
    turns at their crossing, short of the rail."""
    n = sim.num
    act, idle = start_level * vdd, (1 - start_level) * vdd
    pts = [(0.0, act), (t_close_first - ramp_first / 2, act), (t_close_first + ramp_first / 2, idle)]
    a_start, a_end = t_open - ramp / 2, t_open + ramp / 2
    b_start, b_end = t_open + width - ramp / 2, t_open + width + ramp / 2
    if b_start >= a_end:
        pts += [(a_start, idle), (a_end, act), (b_start, act), (b_end, idle)]
    else:                           # the two ramps cross at the pulse's middle
        t_mid = t_open + width / 2
        frac = (t_mid - a_start) / ramp          # how far the opening ramp got
        pts += [(a_start, idle), (t_mid, idle + (act - idle) * frac), (b_end, idle)]
    return " ".join(f"{n(t)}n {n(v)}" for t, v in pts)


# --------------------------------------------------------------------------- connection
def _nets(dut: lb.Dut, latch, d: str, en: str, q: str, vdd: str) -> str:
    sup = S.spec()["library"]["supplies"]
    nets = {sup["power"]: vdd, sup["nwell"]: vdd, sup["ground"]: "0", sup["pwell"]: "0",
            latch.data: d, latch.enable: en, latch.output: q}
    nets = {k.upper(): v for k, v in nets.items()}
    if set(nets) != {p.upper() for p in dut.ports}:
        raise LatchError(f"{dut.subckt} ports {dut.ports} are not {sorted(nets)}")
    return " ".join(nets[p.upper()] for p in dut.ports)


def _header(corner: str, dut: lb.Dut, what: str) -> list:
    c = _cfg()
    n = sim.num
    return [f"* latch {what} of {dut.subckt} ({dut.source}) at {corner}",
            sim.corner_header(corner),
            f".include {Path(dut.netlist).resolve()}",
            f".option klu gmin={n(c['gmin'])} chgtol={n(c['chgtol'])} "
            f"trtol={n(c['trtol'])}"]


# --------------------------------------------------------------------------- the arc deck
def event_time(k: int) -> float:
    """50 % time (ns) of arc event k: each event in the middle of its window."""
    return (k + 0.5) * _cfg()["window"]


def lead() -> float:
    """ns before a constraint copy's first ramp may start: half the slowest ramp of the index."""
    return lb.full_ramp(max(lb.index_slew())) / 2


def arc_signals(latch) -> tuple:
    """(D events, enable events) of the arc schedule as [(event, level)], and the start levels."""
    op = open_level(latch)
    d_events = [(0, 1), (1, 0), (3, 1), (6, 0), (8, 0)]
    en_events = [(2, 1 - op), (4, op), (5, 1 - op), (7, op), (8, 1 - op), (9, op)]
    return (0, d_events), (op, en_events)


def arc_deck(cell, corner: str, dut: lb.Dut) -> str:
    latch = cell.latch
    vdd = sim.supply(corner)
    n = sim.num
    lines = _header(corner, dut, "arcs")
    (d0, d_ev), (e0, e_ev) = arc_signals(latch)
    for i, j, slew, load in lb._points(cell):
        k = f"{i}_{j}"
        ramp = lb.full_ramp(slew)
        d_pwl = ramp_pwl([(event_time(e), v, ramp) for e, v in d_ev], vdd, d0)
        e_pwl = ramp_pwl([(event_time(e), v, ramp) for e, v in e_ev], vdd, e0)
        lines += [f"vdd_{k} vdd_{k} 0 {n(vdd)}",
                  f"vd_{k} d_{k} 0 pwl({d_pwl})",
                  f"ve_{k} e_{k} 0 pwl({e_pwl})",
                  f"x_{k} {_nets(dut, latch, f'd_{k}', f'e_{k}', f'q_{k}', f'vdd_{k}')} {dut.subckt}",
                  f"cl_{k} q_{k} 0 {n(load)}p"]
        lines += arc_measures(latch, k, vdd)
    lines += [f".tran {n(_cfg()['max_step'])}n {n(event_time(ARC_EVENTS))}n", ".end"]
    return "\n".join(lines) + "\n"


def leakage_deck(cell, corner: str, dut: lb.Dut) -> str:
    """One copy per leakage state, read at the DC operating point; each opaque state's Q must
    still hold one arc window later."""
    latch = cell.latch
    vdd = sim.supply(corner)
    n = sim.num
    lines = _header(corner, dut, "leakage")
    for s, (d, is_open, q) in enumerate(leakage_states(latch)):
        en = open_level(latch) if is_open else 1 - open_level(latch)
        rail = f"vdd_lk{s}" if q else "0"
        lines += [f"vdd_lk{s} vdd_lk{s} 0 {n(vdd)}",
                  f"vd_lk{s} d_lk{s} 0 {n(d * vdd)}",
                  f"ve_lk{s} e_lk{s} 0 {n(en * vdd)}",
                  f"x_lk{s} {_nets(dut, latch, f'd_lk{s}', f'e_lk{s}', f'q_lk{s}', f'vdd_lk{s}')} {dut.subckt}",
                  # Q tied to the rail of its state through a switch, closed for the operating point only
                  f"sh_lk{s} q_lk{s} {rail} hold 0 es_hold",
                  f".meas tran il_{s} find i(vdd_lk{s}) at=0",
                  f".meas tran ql_{s} find v(q_lk{s}) at={n(_cfg()['window'])}n"]
    hold = _cfg()["leakage_hold"]
    lines += [f"vhold hold 0 pwl(0 1 {n(hold['release'])}n 1 {n(2 * hold['release'])}n 0)",
              f".model es_hold sw vt=0.5 vh=0 ron={n(hold['ron'])} roff={n(hold['roff'])}"]
    lines += [f".tran {n(_cfg()['max_step'])}n {n(_cfg()['window'] + _cfg()['max_step'])}n", ".end"]
    return "\n".join(lines) + "\n"


def arc_measures(latch, k: str, vdd: float) -> list:
    ch = lb._ch()
    n = sim.num
    mid, lo, hi = (n(ch[key] * vdd) for key in ("delay_threshold", "slew_lower", "slew_upper"))
    w = _cfg()["window"]
    start = lambda e: n(event_time(e) - w / 2)          # an event's window: half a window each side
    stop = lambda e: n(event_time(e) + w / 2)
    en_open, en_close = enable_edge(latch, True), enable_edge(latch, False)
    out = []
    # delays and Q transitions: D arc on events 0/1, enable arc on events 4/7
    for name, sig, edge, q_edge, e in (("dr", "d", "rise", "rise", 0), ("df", "d", "fall", "fall", 1),
                                       ("cr", "e", en_open, "rise", 4), ("cf", "e", en_open, "fall", 7)):
        out += [f".meas tran {name}_{k} trig v({sig}_{k}) val={mid} {edge}=1 td={start(e)}n "
                f"targ v(q_{k}) val={mid} {q_edge}=1 td={start(e)}n",
                f".meas tran t{name}_{k} trig v(q_{k}) val={lo if q_edge == 'rise' else hi} {q_edge}=1 td={start(e)}n "
                f"targ v(q_{k}) val={hi if q_edge == 'rise' else lo} {q_edge}=1 td={start(e)}n"]
    # supply energy over each event's window
    for e in (0, 1, 2, 3, 4, 6, 7, 9):
        out.append(f".meas tran e{e}_{k} integ i(vdd_{k}) from={start(e)}n to={stop(e)}n")
    # pin charge: D on events 0/1, the enable on events 2 (closing) and 9 (opening)
    for sig, e in (("d", 0), ("d", 1), ("e", 2), ("e", 9)):
        out.append(f".meas tran q{sig}{e}_{k} integ i(v{sig}_{k}) from={start(e)}n to={stop(e)}n")
    # Q settled at the end of every event's window (a window too short for the corner is an error)
    for e in range(ARC_EVENTS):
        out.append(f".meas tran s{e}_{k} find v(q_{k}) at={stop(e)}n")
    return out


# Q after each arc event (for the settle check).
Q_AFTER = (1, 0, 0, 0, 1, 1, 1, 0, 0, 0)


def run(deck: str, folder: Path, name: str, **kw) -> sim.Result:
    """ngspice, refusing a deck whose DC operating point did not converge (ngspice then falls back
    to a pseudo-transient whose t = 0 values are not the DC solution the leakage and every
    copy's starting state are read from)."""
    r = sim.run(deck, folder, name=name, **kw)
    if sim.OP_FAILED.search(r.log):
        raise LatchError(f"{folder / name}.sp: the DC operating point did not converge "
                         f"(liberty.latch.gmin)")
    return r


# --------------------------------------------------------------------------- figures
@dataclass
class LatchFigures:
    cell: str
    corner: str
    source: str
    area: float
    latch: object                    # the cell's Latch record
    drive: int
    tables: dict                     # (related pin, table name) -> [[value per load] per slew]
    pin_power: dict                  # pin -> {"rise_power": [per slew], "fall_power": [...]}, pJ
    caps: dict                       # pin -> {"rise_capacitance": pF, "fall_capacitance": pF}
    leakage: dict                    # when -> nW
    constraints: dict = field(default_factory=dict)   # ("setup"|"hold", D edge) -> [[per data slew] per clock slew]
    pulse: list = field(default_factory=list)          # min pulse width per clock slew, ns
    seconds: float = 0.0

    @property
    def cell_leakage_power(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)


def arc_figures(cell, corner: str, m: dict, source: str) -> LatchFigures:
    latch = cell.latch
    ch = lb._ch()
    vdd = sim.supply(corner)
    loads = lb.index_load(cell)
    slews = lb.index_slew()
    _settled(cell, corner, m, vdd)
    grid = lambda f: [[f(f"{i}_{j}", c) for j, c in enumerate(loads)] for i in range(len(slews))]
    ns = lambda key: (lambda k, c: m[f"{key}_{k}"] * 1e9)
    tr = lambda key: (lambda k, c: m[f"{key}_{k}"] * 1e9 / ch["slew_derate"])
    half_cv2 = lambda c: 0.5 * c * vdd * vdd                       # pF V^2 = pJ
    energy = lambda e, switching: (lambda k, c: -m[f"e{e}_{k}"] * vdd * 1e12 - (half_cv2(c) if switching else 0))
    tables = {}
    for pin, (r, f, er, ef) in ((latch.data, ("dr", "df", 0, 1)), (latch.enable, ("cr", "cf", 4, 7))):
        tables[(pin, "cell_rise")] = grid(ns(r))
        tables[(pin, "cell_fall")] = grid(ns(f))
        tables[(pin, "rise_transition")] = grid(tr("t" + r))
        tables[(pin, "fall_transition")] = grid(tr("t" + f))
        tables[(pin, "rise_power")] = grid(energy(er, True))
        tables[(pin, "fall_power")] = grid(energy(ef, True))
    ci, cj = lb.pin_cap_point()
    pin_power_at = lambda e: [-m[f"e{e}_{i}_{cj}"] * vdd * 1e12 for i in range(len(slews))]
    open_edge = enable_edge(latch, True)
    en_power = {f"{open_edge}_power": pin_power_at(9),
                f"{'fall' if open_edge == 'rise' else 'rise'}_power": pin_power_at(2)}
    charge = lambda key: m[f"{key}_{ci}_{cj}"] / vdd * 1e12
    en_cap = {f"{open_edge}_capacitance": abs(charge("qe9")),
              f"{'fall' if open_edge == 'rise' else 'rise'}_capacitance": abs(charge("qe2"))}
    leakage = {}
    for s, (d, is_open, q) in enumerate(leakage_states(latch)):
        if abs(m[f"ql_{s}"] - q * vdd) > _cfg()["degrade"] * vdd:
            raise LatchError(f"{cell.name} at {corner}: leakage state {when(latch, d, is_open, q)} "
                             f"did not hold (Q = {m[f'ql_{s}']:.3f} V)")
        leakage[when(latch, d, is_open, q)] = -m[f"il_{s}"] * vdd * 1e9
    return LatchFigures(
        cell=cell.name, corner=corner, source=source,
        area=round(L.cell_width(cell) * S.spec()["template"]["row_height"], 6),
        latch=latch, drive=lb.drive(cell), tables=tables,
        pin_power={latch.data: {"rise_power": pin_power_at(3), "fall_power": pin_power_at(6)},
                   latch.enable: en_power},
        caps={latch.data: {"rise_capacitance": -charge("qd0"), "fall_capacitance": charge("qd1")},
              latch.enable: en_cap},
        leakage=leakage)


def _settled(cell, corner: str, m: dict, vdd: float) -> None:
    margin = _cfg()["settle"] * vdd
    keys = [(e, f"s{e}_{i}_{j}") for i, j, _, _ in lb._points(cell) for e in range(ARC_EVENTS)]
    late = sorted({e for e, key in keys if abs(m[key] - Q_AFTER[e] * vdd) > margin})
    if late:
        raise LatchError(f"{cell.name} at {corner}: Q not settled at the end of events {late}: "
                         f"liberty.latch.window is too short")


# --------------------------------------------------------------------------- the constraint decks
@dataclass(frozen=True)
class Problem:
    kind: str                        # "setup", "hold" or "pulse"
    edge: str                        # D's edge
    clock: int                       # position in the constraint slews (the enable's slew)
    data: int                        # position in the constraint slews (D's slew; pulse: unused)

    @property
    def tag(self) -> str:
        return f"{self.kind[:2]}{self.edge[0]}{self.clock}{self.data}"


def constraint_slews() -> list:
    idx = _cfg()["constraint"]["slew_indexes"]
    slews = lb.index_slew()
    if not all(isinstance(i, int) and 0 <= i < len(slews) for i in idx):
        raise LatchError(f"liberty.latch.constraint.slew_indexes {idx} must be positions of the slew index")
    return [slews[i] for i in idx]


def constraint_load(cell) -> float:
    j = _cfg()["constraint"]["load_index"]
    return lb.index_load(cell)[j]


def pulse_data_slew() -> float:
    return lb.index_slew()[_cfg()["constraint"]["pulse_data_slew_index"]]


def problems() -> list:
    n = len(constraint_slews())
    out = [Problem(kind, e, c, d) for kind in ("setup", "hold") for e in EDGES for c in range(n) for d in range(n)]
    out += [Problem("pulse", e, c, 0) for e in EDGES for c in range(n)]
    return out


def search_range(kind: str) -> tuple:
    lo, hi = _cfg()["ranges"][kind]
    return float(lo), float(hi)


def copy_lines(cell, corner: str, dut: lb.Dut, p: Problem, value: float, tag: str) -> list:
    """One copy of the latch trying `value` (ns) for problem p, and its measures."""
    latch = cell.latch
    vdd = sim.supply(corner)
    n = sim.num
    settle, w = lead(), _cfg()["constraint"]["observe"]
    slews = constraint_slews()
    rc = lb.full_ramp(slews[p.clock])
    rd = lb.full_ramp(pulse_data_slew() if p.kind == "pulse" else slews[p.data])
    op = open_level(latch)
    new = 1 if p.edge == "rise" else 0
    lo, hi = search_range(p.kind)
    if p.kind == "setup":                  # D's 50 % point `value` before the closing edge's
        t_close = settle + rd / 2 + max(value, 0)
        d_pwl = ramp_pwl([(t_close - value, new, rd)], vdd, 1 - new)
        e_pwl = ramp_pwl([(t_close, 1 - op, rc)], vdd, op)
        stop, watch = t_close + rc / 2 + w, None
    elif p.kind == "hold":                 # D's 50 % point `value` after the closing edge's
        t_close = settle + rd / 2 + max(-lo, 0) + rc / 2
        d_pwl = ramp_pwl([(t_close + value, new, rd)], vdd, 1 - new)
        e_pwl = ramp_pwl([(t_close, 1 - op, rc)], vdd, op)
        stop = max(t_close + rc / 2, t_close + value + rd / 2) + w
        watch = min(t_close, t_close + value) - max(rc, rd)
    else:                                  # pulse: close, D changes, then an active pulse `value` wide
        t_close = settle + rc / 2
        t_d = t_close + rc / 2 + rd / 2 + w / 2
        t_open = t_d + rd / 2 + w / 2 + rc / 2
        d_pwl = ramp_pwl([(t_d, new, rd)], vdd, 1 - new)
        e_pwl = pulse_pwl(op, t_open, value, rc, vdd, t_close, rc)
        stop, watch = t_open + max(value, 0) + rc + w, None
    mid = n(lb._ch()["delay_threshold"] * vdd)
    lines = [f"vd_{tag} d_{tag} 0 pwl({d_pwl})",
             f"ve_{tag} e_{tag} 0 pwl({e_pwl})",
             f"x_{tag} {_nets(dut, latch, f'd_{tag}', f'e_{tag}', f'q_{tag}', 'vdd')} {dut.subckt}",
             f"cl_{tag} q_{tag} 0 {n(constraint_load(cell))}p",
             f".meas tran end_{tag} find v(q_{tag}) at={n(stop)}n"]
    if p.kind == "setup":
        lines.append(f".meas tran dq_{tag} trig v(d_{tag}) val={mid} {p.edge}=1 targ v(q_{tag}) val={mid} {p.edge}=1")
    if p.kind == "hold":
        lines.append(f".meas tran dev_{tag} {'min' if new == 0 else 'max'} v(q_{tag}) "
                     f"from={n(max(watch, 0))}n to={n(stop)}n")
    if p.kind == "pulse":
        lines.append(f".meas tran cq_{tag} trig v(e_{tag}) val={mid} {enable_edge(latch, True)}=1 "
                     f"td={n(t_open - rc)}n targ v(q_{tag}) val={mid} {p.edge}=1 td={n(t_open - rc)}n")
    return lines, stop


def constraint_deck(cell, corner: str, dut: lb.Dut, trials: list) -> str:
    """trials: [(Problem, value, tag)]."""
    vdd = sim.supply(corner)
    lines = _header(corner, dut, "constraints") + [f"vdd vdd 0 {sim.num(vdd)}"]
    stop = 0.0
    for p, value, tag in trials:
        body, end = copy_lines(cell, corner, dut, p, value, tag)
        lines += body
        stop = max(stop, end)
    step = _cfg()["max_step"]
    lines += [f".tran {sim.num(step)}n {sim.num(stop + step)}n", ".end"]
    return "\n".join(lines) + "\n"


def merit(p: Problem, tag: str, m: dict, vdd: float, plateau: float | None) -> float | None:
    """How far one copy is from its criterion (see the module docstring): <= 0 passes. Setup and
    pulse: the delay's push-out over the reference, less `degrade`; hold: Q's excursion as a
    fraction of VDD, less `degrade`. None: a plain failure with no figure (Q never took D's new
    value, or lost the value it held)."""
    degrade = _cfg()["degrade"]
    new = 1 if p.edge == "rise" else 0
    final = m[f"end_{tag}"]
    if p.kind in ("setup", "pulse"):
        delay = m.get(f"{'dq' if p.kind == 'setup' else 'cq'}_{tag}")
        if delay is None or abs(final - new * vdd) > degrade * vdd:
            return None
        return 0.0 if plateau is None else delay / plateau - 1 - degrade
    held = (1 - new) * vdd
    if abs(final - held) > degrade * vdd:
        return None
    return abs(m[f"dev_{tag}"] - held) / vdd - degrade


def passes(p: Problem, tag: str, m: dict, vdd: float, plateau: float | None) -> bool:
    value = merit(p, tag, m, vdd, plateau)
    return value is not None and value <= 0


@dataclass
class Bracket:
    """A search's state: `lo` fails, `hi` passes; their merits (None: a plain failure) and the
    side that moved last (Illinois: a side kept twice has its merit halved, so the false-position
    point crosses the root and the bracket closes from both sides)."""
    lo: float
    hi: float
    m_lo: float | None
    m_hi: float
    last: str = ""

    def next_point(self) -> float:
        w = self.hi - self.lo
        if self.m_lo is None or self.m_lo <= self.m_hi:
            return self.lo + w / 2
        x = self.hi - self.m_hi * w / (self.m_hi - self.m_lo)
        return min(max(x, self.lo + w * GUARD), self.hi - w * GUARD)

    def update(self, x: float, value: float | None) -> None:
        if value is not None and value <= 0:
            if self.last == "hi" and self.m_lo is not None:
                self.m_lo /= 2
            self.hi, self.m_hi, self.last = x, value, "hi"
        else:
            if self.last == "lo":
                self.m_hi /= 2
            self.lo, self.m_lo, self.last = x, value, "lo"


GUARD = 0.05      # a false-position point stays this fraction of the bracket inside it


def _run_trials(cell, corner: str, dut: lb.Dut, trials: list, folder: Path) -> dict:
    """Measures of one round of trials, `constraint.group` copies per ngspice session (copies
    whose edges do not line up share every time step, so a session's cost grows with the square
    of its copies). D->Q may be missing (D never reached Q); Q's final level and a hold copy's
    excursion never may."""
    size = _cfg()["constraint"]["group"]
    out = {}
    for g in range(0, len(trials), size):
        part = trials[g:g + size]
        expect = [f"end_{tag}" for _, _, tag in part] + [f"dev_{tag}" for p, _, tag in part if p.kind == "hold"]
        out.update(run(constraint_deck(cell, corner, dut, part), folder / f"g{g // size:02d}",
                           name="constraints", expect=tuple(expect), optional=True).measures)
    return out


def search(cell, corner: str, dut: lb.Dut, folder: Path) -> tuple:
    """Every constraint of the cell at the corner: ({(kind, edge): rows}, [pulse per clock slew])."""
    vdd = sim.supply(corner)
    probs = problems()
    br = {p: list(search_range(p.kind)) for p in probs}
    # Round 0: both ends of every range, and for setup D so early that both ramps are over
    # before the closing edge starts: the transparent D->Q delay the push-out is measured from.
    trials = [(p, v, f"{p.tag}_{side}") for p in probs for side, v in (("lo", br[p][0]), ("hi", br[p][1]))]
    trials += [(p, plateau_offset(p), f"{p.tag}_far") for p in probs if p.kind != "hold"]
    m = _run_trials(cell, corner, dut, trials, folder / "s00")
    plateau = {p: m.get(f"{'dq' if p.kind == 'setup' else 'cq'}_{p.tag}_far") for p in probs if p.kind != "hold"}
    for p in probs:
        ok_lo = passes(p, f"{p.tag}_lo", m, vdd, plateau.get(p))
        ok_hi = passes(p, f"{p.tag}_hi", m, vdd, plateau.get(p))
        if ok_lo or not ok_hi or (p.kind != "hold" and plateau[p] is None):
            raise LatchError(f"{cell.name} at {corner}: {p.kind} of D {p.edge} (clock slew {p.clock}, data slew "
                             f"{p.data}): liberty.latch.ranges.{p.kind} {br[p]} does not bracket it "
                             f"(smaller end {'passes' if ok_lo else 'fails'}, larger end {'passes' if ok_hi else 'fails'})")
    br = {p: Bracket(br[p][0], br[p][1], merit(p, f"{p.tag}_lo", m, vdd, plateau.get(p)),
                     merit(p, f"{p.tag}_hi", m, vdd, plateau.get(p))) for p in probs}
    for step in range(1, _cfg()["steps"] + 1):
        open_ = [p for p in probs if br[p].hi - br[p].lo > _cfg()["resolution"]]
        if not open_:
            break
        trials = [(p, br[p].next_point(), f"{p.tag}_m") for p in open_]
        m = _run_trials(cell, corner, dut, trials, folder / f"s{step:02d}")
        for p, x, tag in trials:
            br[p].update(x, merit(p, tag, m, vdd, plateau.get(p)))
    wide = [p for p in probs if br[p].hi - br[p].lo > _cfg()["resolution"]]
    if wide:
        raise LatchError(f"{cell.name} at {corner}: {len(wide)} searches still wider than liberty.latch.resolution "
                         f"after {_cfg()['steps']} steps (first: {wide[0]})")
    br = {p: (b.lo, b.hi) for p, b in br.items()}
    n = len(constraint_slews())
    cons = {(kind, e): [[br[Problem(kind, e, c, d)][1] for d in range(n)] for c in range(n)]
            for kind in ("setup", "hold") for e in EDGES}
    pulse = [max(br[Problem("pulse", e, c, 0)][1] for e in EDGES) for c in range(n)]
    return cons, pulse


def plateau_offset(p: Problem) -> float:
    """The reference copy of a setup or pulse search (ns): the range's passing end plus the full
    ramps, so D is simply transparent (setup) or the pulse simply wide (pulse)."""
    slews = constraint_slews()
    data = pulse_data_slew() if p.kind == "pulse" else slews[p.data]
    return search_range(p.kind)[1] + lb.full_ramp(slews[p.clock]) + lb.full_ramp(data)


# --------------------------------------------------------------------------- one cell, one corner
def characterise(cell, corner: str, dut: lb.Dut, folder: Path) -> LatchFigures:
    """Every figure of the latch's Liberty group at one corner; `seconds` is the wall time."""
    start = time.perf_counter()
    folder = Path(folder)
    r = run(arc_deck(cell, corner, dut), folder / "arcs", name="arcs")
    leak = run(leakage_deck(cell, corner, dut), folder / "leakage", name="leakage")
    f = arc_figures(cell, corner, {**r.measures, **leak.measures}, dut.source)
    f.constraints, f.pulse = search(cell, corner, dut, folder / "constraints")
    f.seconds = time.perf_counter() - start
    _sanity(f)
    return f


def _sanity(f: LatchFigures) -> None:
    bad = [f"{pin} {name}" for (pin, name), rows in f.tables.items() if "transition" in name
           for row in rows for v in row if not v > 0]
    bad += [f"{pin} {name}" for (pin, name), rows in f.tables.items() for row in rows for v in row
            if not math.isfinite(v)]
    bad += [f"{pin} {k}" for pin, caps in f.caps.items() for k, v in caps.items() if not v > 0]
    bad += [f"leakage {k}" for k, v in f.leakage.items() if not v > 0]
    if bad:
        raise LatchError(f"{f.cell} at {f.corner}: non-positive figures in {sorted(set(bad))}")


# --------------------------------------------------------------------------- the Liberty group
def template_names() -> dict:
    n = len(constraint_slews())
    return {"constraint": f"constraint_{n}x{n}", "pulse": f"pulse_{n}", "pin_power": "power_pin"}


def templates() -> list:
    """The latch templates: setup/hold over (clock, data) slews, min pulse width over clock slews,
    and an input pin's internal power over its slew."""
    names = template_names()
    row = lambda vs: lb._row(vs)
    return [f"    lu_table_template (\"{names['constraint']}\") {{",
            "        variable_1 : related_pin_transition;",
            "        variable_2 : constrained_pin_transition;",
            f"        index_1({row(constraint_slews())});",
            f"        index_2({row(constraint_slews())});",
            "    }",
            f"    lu_table_template (\"{names['pulse']}\") {{",
            "        variable_1 : related_pin_transition;",
            f"        index_1({row(constraint_slews())});",
            "    }",
            f"    power_lut_template (\"{names['pin_power']}\") {{",
            "        variable_1 : input_transition_time;",
            f"        index_1({row(lb.index_slew())});",
            "    }"]


def _table2(name: str, template: str, rows: list, index_1: list, index_2: list, indent: str) -> list:
    body = f", \\\n{indent}        ".join(lb._row(r) for r in rows)
    return [f"{indent}{name} (\"{template}\") {{", f"{indent}    index_1({lb._row(index_1)});",
            f"{indent}    index_2({lb._row(index_2)});", f"{indent}    values({body});", f"{indent}}}"]


def _table1(name: str, template: str, values: list, index_1: list, indent: str) -> list:
    return [f"{indent}{name} (\"{template}\") {{", f"{indent}    index_1({lb._row(index_1)});",
            f"{indent}    values({lb._row(values)});", f"{indent}}}"]


def cell_group(f: LatchFigures) -> list:
    """The Liberty cell group of a latch (the kit's layout of a latch group: `latch`, the Q function
    IQ, setup/hold on D against the closing edge, the clock-to-Q arc on the opening edge, min pulse
    width on the enable, internal power per pin and per arc)."""
    lt = f.latch
    ch = lb._ch()
    sup = S.spec()["library"]["supplies"]
    i = "    "
    delay_t, power_t = lb.template_names(f.cell)
    names = template_names()
    loads = lb.index_load(f.cell)
    slews = lb.index_slew()
    cslews = constraint_slews()
    ing = {"rise": "rising", "fall": "falling"}
    closing, opening = ing[enable_edge(lt, False)], ing[enable_edge(lt, True)]
    enable_expr = lt.enable if lt.active else f"!{lt.enable}"
    lines = [f"{i}cell (\"{f.cell}\") {{", f"{i}    area : {lb.fmt(f.area)};",
             f"{i}    cell_footprint : \"{f.cell.rsplit('_', 1)[0]}\";",
             f"{i}    cell_leakage_power : {lb.fmt(f.cell_leakage_power)};"]
    for when_, value in f.leakage.items():
        lines += [f"{i}    leakage_power () {{", f"{i}        value : {lb.fmt(value)};",
                  f"{i}        when : \"{when_}\";", f"{i}    }}"]
    lines += [f"{i}    latch (\"IQ\", \"IQ_N\") {{", f"{i}        data_in : \"{lt.data}\";",
              f"{i}        enable : \"{enable_expr}\";", f"{i}    }}"]
    lines += lb.pg_pins(i)
    related = [f"{i}        related_power_pin : \"{sup['power']}\";",
               f"{i}        related_ground_pin : \"{sup['ground']}\";"]
    max_tr = lb.fmt(max(ch["index_slew"]))

    def input_pin(pin: str, is_clock: bool) -> list:
        caps = f.caps[pin]
        out = [f"{i}    pin (\"{pin}\") {{", f"{i}        direction : input;",
               f"{i}        clock : {'true' if is_clock else 'false'};",
               f"{i}        capacitance : {lb.fmt((caps['rise_capacitance'] + caps['fall_capacitance']) / 2)};",
               f"{i}        rise_capacitance : {lb.fmt(caps['rise_capacitance'])};",
               f"{i}        fall_capacitance : {lb.fmt(caps['fall_capacitance'])};",
               f"{i}        max_transition : {max_tr};", *related,
               f"{i}        internal_power () {{"]
        for name in ("rise_power", "fall_power"):
            out += _table1(name, names["pin_power"], f.pin_power[pin][name], slews, i * 3)
        out.append(f"{i}        }}")
        return out

    lines += input_pin(lt.data, False)
    for kind in ("setup", "hold"):
        lines += [f"{i}        timing () {{", f"{i}            related_pin : \"{lt.enable}\";",
                  f"{i}            timing_type : {kind}_{closing};",
                  f"{i}            violation_delay_degrade_pct : {lb.fmt(_cfg()['degrade'] * 100)};"]
        for e in EDGES:
            lines += _table2(f"{e}_constraint", names["constraint"], f.constraints[(kind, e)], cslews, cslews, i * 3)
        lines.append(f"{i}        }}")
    lines.append(f"{i}    }}")
    lines += input_pin(lt.enable, True)
    pulse_edge = enable_edge(lt, True)          # the active pulse: high for lat_p, low for lat_n
    lines += [f"{i}        timing () {{", f"{i}            related_pin : \"{lt.enable}\";",
              f"{i}            timing_type : min_pulse_width;",
              f"{i}            violation_delay_degrade_pct : {lb.fmt(_cfg()['degrade'] * 100)};"]
    lines += _table1(f"{pulse_edge}_constraint", names["pulse"], f.pulse, cslews, i * 3)
    lines += [f"{i}        }}", f"{i}    }}"]
    lines += [f"{i}    pin (\"{lt.output}\") {{", f"{i}        direction : output;",
              f"{i}        function : \"IQ\";",
              f"{i}        max_capacitance : {lb.fmt(lb.max_capacitance(f.cell))};", *related]
    for pin, sense, ttype in ((lt.data, "positive_unate", "combinational"), (lt.enable, "non_unate", f"{opening}_edge")):
        lines += [f"{i}        timing () {{", f"{i}            related_pin : \"{pin}\";",
                  f"{i}            timing_sense : {sense};", f"{i}            timing_type : {ttype};"]
        for name in lb.TABLES:
            lines += lb._table(name, delay_t, f.tables[(pin, name)], loads, i * 3)
        lines.append(f"{i}        }}")
    for pin in (lt.data, lt.enable):
        lines += [f"{i}        internal_power () {{", f"{i}            related_pin : \"{pin}\";"]
        for name in lb.POWER_TABLES:
            lines += lb._table(name, power_t, f.tables[(pin, name)], loads, i * 3)
        lines.append(f"{i}        }}")
    lines += [f"{i}    }}", f"{i}}}"]
    return lines
