"""Independent plain decks of the clocked-storage-element bench (etchsizer.sim.cse, whose module
docstring defines every figure): the same circuit and the same definitions, written here and run
with the tests' own runner (plain_ngspice), sharing no deck, schedule or measurement code with
etchsizer.sim. Only the netlists come from etchsizer (the RC extractions of the reference inverter,
of our latches and of the kit's), with the spec's settings and the trimmed model library.

What is built differently from the bench:
  * the FO4 slope comes from the independent FO4 deck (tests/independent_deck.py), whose input
    slews are the same 20-80 % times at the input of an FO4-loaded inverter;
  * a group of n inverters in parallel is a subckt written here from the netlist's text, every
    resistor divided by n, every capacitor times n and m=n on the transistors only (the bench
    appends m= to every element); against n plain instances the figures agreed to 7 digits
    (lat_p_1 at tt, 2 ps step);
  * the vectors and the points run in separate decks: the energy cycles in another order (0->1,
    1->1, 1->0, 0->0, then the two opaque ones); the sweep's points D falling first, each edge from
    the last offset to the first (each conditioned as the bench defines it, so the order does not
    matter); the setup and hold searches cut each bracket into SECTIONS + 1 parts per session
    instead of halving it, and the figure is the middle of the final bracket (the bench reports
    its good end);
  * the vector figures are `.meas` (INTEG, TRIG/TARG with TD) inside ngspice; the points are read
    from a wrdata table with the numpy code below;
  * ngspice's default solver and step control, with tighter tolerances (VECTOR_TRAN, POINT_TRAN;
    the bench sets KLU, chgtol and trtol and cse_bench.max_step).

independent_figures() returns {(cell, corner, figure): value}, keyed as bench_figures() keys a
BenchResult, in the bench's units (ns, pF, pJ); figure_names() lists the figures and their kinds.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import plain_ngspice
from independent_deck import run_independent, subckt_ports

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import models
from etchsizer.signoff.extract import extract_kit_cell
from etchsizer.views import liberty as lb

CFG = S.spec()["cse_bench"]
CH = S.spec()["characterisation"]
SUP = S.spec()["library"]["supplies"]
EDGES = ("rise", "fall")
STAGES = ("clock", "data", "cell", "load")
SUPPLIES = (*STAGES, "env")
TRANSITIONS = ("0->0", "0->1", "1->1", "1->0")
VECTOR_ORDER = ("0->1", "1->1", "1->0", "0->0")
SECTIONS = 3                 # points per search and session: each session cuts a bracket in four
SESSIONS = 3                 # refinement sessions: the sweep's 50 ps bracket ends 0.78 ps wide
# Step control: ngspice's own (trap, LTE) with a tighter reltol and charge tolerance than its defaults,
# and a step ceiling (the bench: KLU, chgtol 1e-18, trtol 1, cse_bench.max_step). Against a 1 ps
# fixed step on es_sc_hd__lat_p_1 at tt: the vector deck's slews within 0.06 %, Clk-Q within 0.01 %,
# charges within 0.05 %; the point decks' pin offsets within 0.04 ps, plateau D-Q within 0.08 ps,
# Q's excursion within 1.2 mV.
VECTOR_TRAN = (".option reltol=1e-5 chgtol=1e-18", 0.05)       # (options, ns ceiling)
POINT_TRAN = (".option reltol=1e-4 chgtol=1e-17", 0.05)
WORKERS = 2                  # decks at once (one ngspice thread each): the machine is shared


# --------------------------------------------------------------------------- the netlists
@dataclass(frozen=True)
class Latch:
    """A latch netlist and its pins: `clock` is transparent at `active` (1: high)."""
    name: str
    netlist: Path
    subckt: str
    ports: tuple
    data: str
    clock: str
    active: int
    output: str


@dataclass(frozen=True)
class Inverter:
    netlist: Path
    subckt: str
    ports: tuple


def reference_inverter(folder: Path) -> Inverter:
    """The RC extraction of the spec's reference inverter (cse_bench.reference)."""
    d = lb.dut(C.get(CFG["reference"]), Path(folder), "extracted")
    return Inverter(Path(d.netlist), d.subckt, tuple(subckt_ports(d.netlist, d.subckt)))


def our_latch(func: str, folder: Path) -> Latch:
    """One of our latches, RC-extracted, with the pins its cell record names."""
    cell = C.get(func)
    d = lb.dut(cell, Path(folder), "extracted")
    lt = cell.latch
    return Latch(d.subckt, Path(d.netlist), d.subckt, tuple(subckt_ports(d.netlist, d.subckt)),
                 lt.data, lt.enable, lt.active, lt.output)


def kit_latch(name: str, folder: Path) -> Latch:
    """A kit latch extracted by the same script as ours; GATE is active high, GATE_N low."""
    rcx = extract_kit_cell(name, Path(folder))
    ports = tuple(subckt_ports(rcx.path, rcx.subckt))
    clock = next(p for p in ports if p.upper() in ("GATE", "GATE_N"))
    return Latch(name, Path(rcx.path), rcx.subckt, ports, "D", clock, 0 if clock.upper() == "GATE_N" else 1, "Q")


# --------------------------------------------------------------------------- the FO4 slope
def fo4_slope(corner: str, ref: Inverter, folder: Path) -> dict:
    """edge -> ns: the 20-80 % slews (de-rated) at the input of the independent FO4 deck's cell."""
    got = run_independent(corner, ref.netlist, Path(folder).resolve(), ref.subckt)
    return {"rise": got["in_slew_rise"], "fall": got["in_slew_fall"]}


def full_ramp(slew: float) -> float:
    """ns rail to rail of a linear ramp whose 20-80 % time (de-rated) is `slew`."""
    return slew * CH["slew_derate"] / (CH["slew_upper"] - CH["slew_lower"])


# --------------------------------------------------------------------------- the schedule
@dataclass
class Schedule:
    """Pin events of one deck, in ns at the source ramps' 50 % points: D's [(t, level)] and the
    clock's [(t, open)], built in time order from t = 0, where the latch is open with D = 0;
    `marks` [(kind, label, opening edge)] name the cycles the figures are read in."""
    window: float
    lead: float                   # half the longest source ramp: a window starts this much early
    now: float = 0.0              # where the next cycle starts
    is_open: bool = True
    level: int = 0                # D at `now`
    d: list = field(default_factory=list)
    clock: list = field(default_factory=list)
    marks: list = field(default_factory=list)
    stop: float = 0.0

    def start(self, kind: str, label: str) -> float:
        return next(t for k, lab, t in self.marks if (k, lab) == (kind, label))

    def next_open(self, after: float) -> float:
        return min(t for t, is_open in self.clock if is_open and t > after)

    def move_d(self, at: float, level: int) -> None:
        if level != self.level:
            self.d.append((at, level))
            self.level = level

    def set_clock(self, at: float, is_open: bool) -> None:
        if is_open != self.is_open:
            self.clock.append((at, is_open))
            self.is_open = is_open


def new_schedule(slope: dict) -> Schedule:
    """The latch closes one window in and the first cycle opens it one window later."""
    w = CFG["window"]
    s = Schedule(w, max(full_ramp(slope[e]) for e in EDGES) / 2)
    s.set_clock(w, False)
    s.now = 2 * w
    return s


def add_cycle(s: Schedule, kind: str, label: str, d_at: float, level: int) -> None:
    """Four windows: the opening edge at the start, the closing edge two windows later, D to
    `level` `d_at` ns after the start."""
    s.marks.append((kind, label, s.now))
    s.set_clock(s.now, True)
    s.move_d(s.now + d_at, level)
    s.set_clock(s.now + 2 * s.window, False)
    s.now += 4 * s.window


def hold_open(s: Schedule, level: int) -> None:
    """Two windows with the latch open (opened at the start if it is not), D to `level` one
    window in: the conditioning of the bench's points."""
    s.set_clock(s.now, True)
    s.move_d(s.now + s.window, level)
    s.now += 2 * s.window


def close_schedule(s: Schedule) -> None:
    """One more opening edge, then two windows."""
    s.set_clock(s.now, True)
    s.stop = s.now + 2 * s.window


def vector_schedule(slope: dict) -> Schedule:
    """The energy cycles in VECTOR_ORDER (D moving one window in), then the two opaque ones (D
    moving three windows in, while the latch is opaque)."""
    s = new_schedule(slope)
    for label in VECTOR_ORDER:
        add_cycle(s, "energy", label, s.window, int(label[-1]))
    assert s.level == 0, VECTOR_ORDER
    add_cycle(s, "opaque", "rise", 3 * s.window, 1)
    add_cycle(s, "opaque", "fall", 3 * s.window, 0)
    close_schedule(s)
    return s


@dataclass(frozen=True)
class Point:
    edge: str
    offset: float                 # ns, source ramps: closing edge's 50 % minus D's 50 %


def point_schedule(points: list, slope: dict) -> Schedule:
    """One cycle per point, D moving `offset` ns before its closing edge, each conditioned as the
    bench defines it: before it two windows with the latch open in which D moves to the point's
    starting level (two more moving it to the other level first when it is there), so that every
    point has the same history whatever ran before."""
    s = new_schedule(slope)
    for k, p in enumerate(points):
        new = 1 if p.edge == "rise" else 0
        if s.level != new:
            hold_open(s, new)
        hold_open(s, 1 - new)
        add_cycle(s, "point", str(k), 2 * s.window - p.offset, new)
    close_schedule(s)
    return s


def pwl(start: int, events: list, slope: dict, vdd: float) -> str:
    """The ideal source into a pin's driver (which inverts): the pin at `start` at t = 0, then at
    each (t, level) of `events`, every ramp centred on its time and as long as a full-swing ramp
    of the FO4 slope of the source's own edge."""
    src = 1 - start
    pts = [(0.0, src * vdd)]
    for t, pin in sorted(events):
        new = 1 - pin
        assert new != src, f"the pin is at {pin} already at {t} ns"
        half = full_ramp(slope["rise" if new else "fall"]) / 2
        assert t - half > pts[-1][0], f"the source's edge at {t} ns overlaps the one before"
        pts += [(t - half, src * vdd), (t + half, new * vdd)]
        src = new
    return " ".join(f"{t:.9g}n {v:.9g}" for t, v in pts)


# --------------------------------------------------------------------------- the deck
def _instance(name: str, subckt: str, ports: tuple, nets: dict) -> str:
    upper = {k.upper(): v for k, v in nets.items()}
    missing = [p for p in ports if p.upper() not in upper]
    assert not missing, f"{subckt}: no net for {missing}"
    return f"x{name} {' '.join(upper[p.upper()] for p in ports)} {subckt}"


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    """12.4, 0.04085f, 1.5k, 2meg -> float (a unit after the scale letter is ignored)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    assert m, f"not a SPICE number: {text}"
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def parallel_subckt(ref: Inverter, n: int) -> str:
    """<subckt>_par<n>: n copies of the inverter in parallel as one circuit (every resistor
    divided by n, every capacitor times n, every transistor given the multiplier m=n): the
    same equations as n instances, at the cost of one."""
    text = re.sub(r"\n\+", " ", ref.netlist.read_text())
    body = re.search(rf"^\.subckt\s+{re.escape(ref.subckt)}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"{ref.netlist} has no .subckt {ref.subckt}"
    lines = [f".subckt {ref.subckt}_par{n} {' '.join(ref.ports)}"]
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            lines.append(f"{' '.join(words[:3])} {spice_number(words[3]) / n:.9g}")
        elif kind == "C":
            lines.append(f"{' '.join(words[:3])} {spice_number(words[3]) * n:.9g}")
        elif kind == "X":
            assert not any(w.lower().startswith("m=") for w in words), line
            lines.append(f"{' '.join(words)} m={n}")
        else:
            raise AssertionError(f"{ref.netlist}: cannot put '{words[0]}' in parallel")
    return "\n".join([*lines, f".ends {ref.subckt}_par{n}"])


def _inverters(ref: Inverter, n: int, name: str, a: str, y: str, supply: str) -> str:
    """n reference inverters in parallel, input a, output y, power and n-well on `supply`."""
    nets = {"A": a, "Y": y, SUP["power"]: supply, SUP["nwell"]: supply, SUP["ground"]: "0", SUP["pwell"]: "0"}
    return _instance(name, ref.subckt if n == 1 else f"{ref.subckt}_par{n}", ref.ports, nets)


def _driver(ref: Inverter, pin: str, stage: str) -> list:
    """The fixed driver of a pin: src_<pin> -> drv_<pin> -> (0 V sense) -> <pin>, with
    fo4_fanout - 1 dummies on drv_<pin>, which drive fo4_fanout each on the env supply."""
    fan = CH["fo4_fanout"]
    return [_inverters(ref, 1, f"drv_{pin}", f"src_{pin}", f"drv_{pin}", f"sup_{stage}"),
            f"vsense_{pin} drv_{pin} {pin} 0",
            _inverters(ref, fan - 1, f"dum_{pin}", f"drv_{pin}", f"dum_{pin}", f"sup_{stage}"),
            _inverters(ref, (fan - 1) * fan, f"dumload_{pin}", f"dum_{pin}", f"dumload_{pin}", "sup_env")]


def _load(ref: Inverter) -> list:
    """Q drives cse_bench.fanouts' one entry of reference inverters, which drive fo4_fanout each
    (the bench runs a copy per fanout; the figures here are keyed without one)."""
    (fanout,) = CFG["fanouts"]
    return [_inverters(ref, fanout, "load1", "q", "load1", "sup_load"),
            _inverters(ref, fanout * CH["fo4_fanout"], "load2", "load1", "load2", "sup_load")]


def group_sizes() -> list:
    fan, (fanout,) = CH["fo4_fanout"], CFG["fanouts"]
    return sorted({fan - 1, (fan - 1) * fan, fanout, fanout * fan} - {1})


def deck(dut: Latch, ref: Inverter, corner: str, slope: dict, s: Schedule, tail: list) -> str:
    """The bench's circuit on the schedule `s`: five supplies (clock, data, cell, load, env), the
    ideal sources into the two drivers, the DUT and its inverter-chain load; `tail`: the
    analysis and what it reads."""
    vdd = S.corner(corner)["vdd"]
    lib, section = models.library(corner)
    clock_events = [(t, dut.active if is_open else 1 - dut.active) for t, is_open in s.clock]
    dut_nets = {SUP["power"]: "sup_cell", SUP["nwell"]: "sup_cell", SUP["ground"]: "0", SUP["pwell"]: "0",
                dut.data: "d", dut.clock: "ck", dut.output: "q"}
    return "\n".join([
        f"* independent clocked-storage-element deck: {dut.name} at {corner}",
        f".lib {lib} {section}",
        f".temp {S.corner(corner)['temp']}",
        f".include {ref.netlist.resolve()}",
        f".include {dut.netlist.resolve()}",
        *(parallel_subckt(ref, n) for n in group_sizes()),
        *(f"vsup_{x} sup_{x} 0 {vdd}" for x in SUPPLIES),
        f"vsrc_d src_d 0 pwl({pwl(0, s.d, slope, vdd)})",
        f"vsrc_ck src_ck 0 pwl({pwl(dut.active, clock_events, slope, vdd)})",
        *_driver(ref, "d", "data"), *_driver(ref, "ck", "clock"),
        _instance("dut", dut.subckt, dut.ports, dut_nets),
        *_load(ref),
        *tail, ".end", ""])


# --------------------------------------------------------------------------- the vector deck
def _label(tr: str) -> str:
    return "e" + tr.replace("->", "")


def vector_measures(dut: Latch, s: Schedule, vdd: float) -> list:
    """.meas lines of every vector figure, named for vector_figures."""
    w, lead = s.window, s.lead
    mid, lo, hi = (CH[k] * vdd for k in ("delay_threshold", "slew_lower", "slew_upper"))
    opens = "rise" if dut.active else "fall"
    closes = "fall" if dut.active else "rise"
    out = []
    for tr in TRANSITIONS:
        a = s.start("energy", tr) - lead
        z = s.next_open(a + lead) - lead
        out += [f".meas tran {_label(tr)}_{x} integ i(vsup_{x}) from={a:.9g}n to={z:.9g}n" for x in SUPPLIES]
    for tr, edge in (("0->1", "rise"), ("1->0", "fall")):
        a = s.start("energy", tr) + w - lead
        out.append(f".meas tran qd_{edge} integ i(vsense_d) from={a:.9g}n to={a + w:.9g}n")
        out.append(_slew_meas(f"sd_{edge}", "d", edge, lo, hi, a))
    for tr, level in (("0->0", 0), ("1->1", 1)):
        start = s.start("energy", tr)
        for edge, at in ((opens, start), (closes, start + 2 * w)):
            a = at - lead
            out.append(f".meas tran qck{level}_{edge} integ i(vsense_ck) from={a:.9g}n to={a + w:.9g}n")
            if level == 0:
                out.append(_slew_meas(f"sck_{edge}", "ck", edge, lo, hi, a))
    for edge in EDGES:
        a = s.next_open(s.start("opaque", edge)) - lead
        out.append(f".meas tran ckq_{edge} trig v(ck) val={mid:.9g} td={a:.9g}n {opens}=1 "
                   f"targ v(q) val={mid:.9g} td={a:.9g}n {edge}=1")
    return out


def _slew_meas(name: str, node: str, edge: str, lo: float, hi: float, after: float) -> str:
    first, second = (lo, hi) if edge == "rise" else (hi, lo)
    return (f".meas tran {name} trig v({node}) val={first:.9g} td={after:.9g}n {edge}=1 "
            f"targ v({node}) val={second:.9g} td={after:.9g}n {edge}=1")


def vector_figures(dut: Latch, ref: Inverter, corner: str, slope: dict, folder: Path) -> dict:
    """Energies, pin capacitances, slews at the pins and the opening-edge Clk-Q (ns, pF, pJ)."""
    vdd = S.corner(corner)["vdd"]
    s = vector_schedule(slope)
    options, ceiling = VECTOR_TRAN
    tail = [*vector_measures(dut, s, vdd), options, f".tran {ceiling}n {s.stop:.9g}n 0 {ceiling}n"]
    m = plain_ngspice.run(deck(dut, ref, corner, slope, s, tail), folder, "vectors")
    out = {}
    for tr in TRANSITIONS:
        for x in SUPPLIES:
            out[f"energy_{tr}_{x}"] = -m[f"{_label(tr)}_{x}"] * vdd * 1e12
        out[f"energy_{tr}_stages"] = sum(out[f"energy_{tr}_{x}"] for x in STAGES)
    for edge, sign in (("rise", 1), ("fall", -1)):
        out[f"d_cap_{edge}"] = sign * m[f"qd_{edge}"] / vdd * 1e12
        for level in (0, 1):
            out[f"clk_cap_d{level}_{edge}"] = sign * m[f"qck{level}_{edge}"] / vdd * 1e12
        out[f"clk_cap_{edge}"] = (out[f"clk_cap_d0_{edge}"] + out[f"clk_cap_d1_{edge}"]) / 2
        out[f"pin_slew_D_{edge}"] = m[f"sd_{edge}"] * 1e9 / CH["slew_derate"]
        out[f"pin_slew_clock_{edge}"] = m[f"sck_{edge}"] * 1e9 / CH["slew_derate"]
        out[f"clk_q_{edge}"] = m[f"ckq_{edge}"] * 1e9
    out["clk_q_imbalance"] = out["clk_q_rise"] - out["clk_q_fall"]
    return out


# --------------------------------------------------------------------------- the point decks
def read_wrdata(path: Path) -> dict:
    """A wrdata table written with wr_singlescale and wr_vecnames: {column name: array}."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def run_points(dut: Latch, ref: Inverter, corner: str, slope: dict, points: list, folder: Path) -> list:
    """Each point's reading (PointReading), in the order given."""
    s = point_schedule(points, slope)
    options, ceiling = POINT_TRAN
    tail = [options, ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {ceiling}n {s.stop:.9g}n 0 {ceiling}n", "wrdata points.dat v(d) v(ck) v(q)", ".endc"]
    plain_ngspice.run(deck(dut, ref, corner, slope, s, tail), folder, "points")
    table = read_wrdata(Path(folder) / "points.dat")
    t = table["time"] * 1e9
    assert t[-1] >= s.stop * (1 - 1e-9), f"{folder}: the transient stopped at {t[-1]} ns"
    vdd = S.corner(corner)["vdd"]
    return [read_point(t, table["v(d)"], table["v(ck)"], table["v(q)"], p, s, start, dut.active, vdd)
            for p, start in zip(points, [t for kind, _, t in s.marks if kind == "point"])]


def crossings(t, v, level: float, edge: str, a: float, z: float) -> np.ndarray:
    """Times in [a, z] where v passes `level` going `edge`, linearly between samples."""
    above = np.asarray(v) >= level
    step = np.diff(above.astype(int))
    idx = np.flatnonzero(step == (1 if edge == "rise" else -1))
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return at[(at >= a) & (at <= z)]


def value_at(t, v, when: float) -> float:
    return float(np.interp(when, t, v))


@dataclass
class PointReading:
    point: Point
    offset: float                 # ns at the pins: closing edge's 50 % minus D's 50 %
    dq: float | None              # ns, D's 50 % to Q's last 50 % toward D's new level in the cycle
    passed: bool
    held: bool
    excursion: float              # V: Q's largest distance from its starting rail toward the other one,
                                  # from D's edge (or the closing edge, if earlier) to the end of the opaque phase


def read_point(t, d, ck, q, p: Point, s: Schedule, start: float, active: int, vdd: float) -> PointReading:
    """One point as the bench's docstring defines it: passed (Q reached D's new level in the
    cycle, no later than cse_bench.runaway after the closing edge, and rests on that rail at the
    end of the opaque phase), or held (not passed; Q strayed at most push_out x VDD from its rail
    and rests on it at the end of the opaque phase)."""
    w, lead = s.window, s.lead
    settle = CH["fo4_settle"] * vdd
    mid = CH["delay_threshold"] * vdd
    d_src, close_src, open_src = start + 2 * w - p.offset, start + 2 * w, start + 4 * w
    end = open_src + w - lead
    opens, closes = ("rise", "fall") if active else ("fall", "rise")
    t_d = crossings(t, d, mid, p.edge, d_src - lead, end)
    t_close = crossings(t, ck, mid, closes, close_src - lead, open_src - lead)
    t_open = crossings(t, ck, mid, opens, open_src - lead, end)
    assert len(t_d) and len(t_close) and len(t_open), f"a pin did not switch at {p}"
    t_d, t_close, t_open = t_d[0], t_close[0], t_open[0]
    old = 0.0 if p.edge == "rise" else vdd
    new = vdd - old
    rest = open_src - lead
    q_end = value_at(t, q, rest)
    a = min(t_d, t_close)
    inside = (t > a) & (t < rest)
    seen = np.concatenate(([value_at(t, q, a), q_end], q[inside]))
    excursion = float(np.max(seen - old if old == 0 else old - seen))       # toward the other rail
    moved = crossings(t, q, mid, p.edge, d_src - lead, t_open)
    passed = bool(len(moved) and abs(q_end - new) <= settle and moved[-1] - t_close <= CFG["runaway"])
    held = bool(not passed and excursion <= CFG["push_out"] * vdd and abs(q_end - old) <= settle)
    return PointReading(p, float(t_close - t_d), float(moved[-1] - t_d) if passed else None, passed, held,
                        excursion)


# --------------------------------------------------------------------------- the searches
def sweep_offsets(first: float | None = None) -> list:
    """The spec's sweep offsets (ns); `first` in place of its first one, at the same step."""
    sw = CFG["sweep"]
    n = int(sw["points"])
    step = (sw["last"] - sw["first"]) / (n - 1)
    start = sw["first"] if first is None else first
    count = int(round((sw["last"] - start) / step)) + 1
    return [start + step * k for k in range(count)]


def sweep_points(first: float | None = None) -> list:
    """The spec's offsets from the last to the first with D falling, then with D rising (the
    bench runs D rising first, first offset to last)."""
    return [Point(e, off) for e in ("fall", "rise") for off in reversed(sweep_offsets(first))]


def ok(search: str, r: PointReading, plateau: float) -> bool:
    if search == "setup":
        return r.passed and r.dq <= (1 + CFG["push_out"]) * plateau
    return r.held


def boundary(search: str, readings: list, plateau: float) -> tuple:
    """(good, bad): the first change of the criterion scanning from its good side (setup: from
    the earliest D; hold: from the latest)."""
    order = sorted(readings, key=lambda r: -r.point.offset if search == "setup" else r.point.offset)
    assert ok(search, order[0], plateau), f"{search} {order[0].point}: the scan does not start on its good side"
    for prev, cur in zip(order, order[1:]):
        if not ok(search, cur, plateau):
            return prev, cur
    raise AssertionError(f"{search} {order[0].point.edge}: no change of the criterion over the points")


SEARCHES = (("hold", "fall"), ("setup", "fall"), ("hold", "rise"), ("setup", "rise"))   # one D edge, then the other


def point_figures(dut: Latch, ref: Inverter, corner: str, slope: dict, folder: Path,
                  first: float | None = None) -> dict:
    """Minimum D-Q over the sweep, setup and hold (ns) by D's edge; `first`: the sweep's earliest
    D (ns before the closing edge) in place of the spec's."""
    sweep = run_points(dut, ref, corner, slope, sweep_points(first), Path(folder) / "sweep")
    plateau = {}
    for e in EDGES:
        dqs = [r.dq for r in sweep if r.point.edge == e and r.passed]
        assert dqs, f"{dut.name} {corner}: D {e} never passed"
        plateau[e] = min(dqs)
    found = {k: boundary(k[0], [r for r in sweep if r.point.edge == k[1]], plateau[k[1]]) for k in SEARCHES}
    for n in range(SESSIONS):
        points = []
        for search, e in SEARCHES:
            good, bad = found[(search, e)]
            points += [Point(e, good.point.offset + (bad.point.offset - good.point.offset) * i / (SECTIONS + 1))
                       for i in range(1, SECTIONS + 1)]
        got = run_points(dut, ref, corner, slope, points, Path(folder) / f"search{n + 1}")
        for k in SEARCHES:
            mine = [r for r in got if r.point.edge == k[1] and
                    min(found[k][0].point.offset, found[k][1].point.offset) < r.point.offset <
                    max(found[k][0].point.offset, found[k][1].point.offset)]
            found[k] = boundary(k[0], [*found[k], *mine], plateau[k[1]])
    out = {f"dq_{e}": plateau[e] for e in EDGES}
    for (search, e), (good, bad) in found.items():
        middle = (good.offset + bad.offset) / 2
        out[f"{search}_{e}"] = middle if search == "setup" else -middle
    return out


# --------------------------------------------------------------------------- figures
KINDS = ("time", "capacitance", "energy", "constraint")


def figure_names() -> dict:
    """figure -> kind, every figure the bench reports for one latch at one corner."""
    out = {}
    for e in EDGES:
        out.update({f"fo4_slope_{e}": "time", f"pin_slew_D_{e}": "time", f"pin_slew_clock_{e}": "time",
                    f"clk_q_{e}": "time", f"dq_{e}": "time",
                    f"d_cap_{e}": "capacitance", f"clk_cap_{e}": "capacitance",
                    f"clk_cap_d0_{e}": "capacitance", f"clk_cap_d1_{e}": "capacitance",
                    f"setup_{e}": "constraint", f"hold_{e}": "constraint"})
    out["clk_q_imbalance"] = "time"
    out.update({f"energy_{tr}_{x}": "energy" for tr in TRANSITIONS for x in (*SUPPLIES, "stages")})
    return out


def bench_figures(r) -> dict:
    """A BenchResult of etchsizer.sim.cse as {(cell, corner, figure): value}, the keys of
    independent_figures (its attributes read, nothing measured)."""
    out = {}
    for e in EDGES:
        out.update({f"fo4_slope_{e}": r.fo4_slope[e], f"pin_slew_D_{e}": r.pin_slew[("D", e)],
                    f"pin_slew_clock_{e}": r.pin_slew[("clock", e)],
                    f"clk_cap_d0_{e}": r.clk_caps[(0, e)], f"clk_cap_d1_{e}": r.clk_caps[(1, e)]})
        for name in ("clk_q", "dq", "d_cap", "clk_cap", "setup", "hold"):
            out[f"{name}_{e}"] = getattr(r, f"{name}_{e}")
    out["clk_q_imbalance"] = r.clk_q_imbalance
    for tr in TRANSITIONS:
        out.update({f"energy_{tr}_{x}": r.energy[tr][x] for x in SUPPLIES})
        out[f"energy_{tr}_stages"] = r.energy_of(tr)
    return {(r.cell, r.corner, k): v for k, v in out.items()}


def _part(job) -> dict:
    dut, ref, corner, slope, part, folder = job
    if part == "vectors":
        return {f"fo4_slope_{e}": slope[e] for e in EDGES} | vector_figures(dut, ref, corner, slope, folder)
    return point_figures(dut, ref, corner, slope, folder)


def library_latches(folder: Path) -> list:
    """Our latches and their kit counterparts, each RC-extracted in its own folder."""
    from etchsizer.signoff.extract import kit_counterpart
    out = []
    for cell in (c for c in C.all_cells() if c.sequential):
        out += [our_latch(cell.func, Path(folder) / cell.name),
                kit_latch(kit_counterpart(cell), Path(folder) / kit_counterpart(cell))]
    return out


def independent_figures(latches: list, corners: list, folder: Path, ref: Inverter | None = None,
                        pool: ThreadPoolExecutor | None = None) -> dict:
    """{(cell, corner, figure): value} of every latch at every corner (ns, pF, pJ), the figures
    of figure_names(). The FO4 slope once per corner, then each latch's vector deck and its chain
    of point decks, on `pool` (shared with other runs) or on WORKERS threads of its own."""
    if pool is None:
        with ThreadPoolExecutor(max_workers=WORKERS) as own:
            return independent_figures(latches, corners, folder, ref, own)
    folder = Path(folder).resolve()
    ref = ref or reference_inverter(folder / "reference")
    slopes = dict(zip(corners, pool.map(lambda k: fo4_slope(k, ref, folder / "fo4" / k), corners)))
    jobs = [(lt, ref, k, slopes[k], part, folder / k / lt.name / part)
            for k in corners for lt in latches for part in ("points", "vectors")]
    out = {}
    for (lt, _, k, _, _, _), got in zip(jobs, pool.map(_part, jobs)):
        out.update({(lt.name, k, name): v for name, v in got.items()})
    return out
