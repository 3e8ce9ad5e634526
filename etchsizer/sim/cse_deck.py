"""The schedule and the deck of the clocked-storage-element bench (etchsizer.sim.cse, where the
bench and its figures are defined): the cycles of one session, the ideal ramps into the drivers,
one whole copy of the bench per fanout, and the waveform table it writes."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .. import spec as S
from ..cell import Latch
from ..views import liberty as lb
from . import fo4
from . import ngspice as sim

STAGES = ("clock", "data", "cell", "load")
SUPPLIES = (*STAGES, "env")
TRANSITIONS = ("0->0", "0->1", "1->1", "1->0")
PROBES = ("d", "ck", "q", "l1", "l2")
EDGES = ("rise", "fall")


class BenchError(S.EtchError, RuntimeError):
    """The cell given to the bench does not behave as a latch, or the bench does not fit it."""


@dataclass(frozen=True)
class Point:
    """One stimulus: D's edge, and the offset (ns) of the closing clock edge after D's edge,
    both taken at their source ramps' 50 % points (negative: D moves after the closing edge)."""
    edge: str
    offset: float
    search: str = "sweep"        # "sweep", or the refinement that asked for it: "setup", "hold"


def _cfg() -> dict:
    return S.spec()["cse_bench"]


def _ch() -> dict:
    return S.spec()["characterisation"]


@dataclass(frozen=True)
class Slope:
    corner: str
    rise: float                  # ns, 20-80 % (de-rated) of the rising input of an FO4 inverter
    fall: float

    def ramp(self, edge: str) -> float:
        """Rail-to-rail time (ns) of the ideal ramp of that edge."""
        return lb.full_ramp(self.rise if edge == "rise" else self.fall)


# --------------------------------------------------------------------------- the schedule
@dataclass(frozen=True)
class Cycle:
    kind: str                    # "energy", "opaque", "point", or "condition" (two windows held open)
    label: str                   # a transition, "opaque_rise" / "opaque_fall", the point's index, or
                                 # "<index> prime" / "<index> reset" for the conditioning of that point
    start: float                 # ns: the opening edge (a condition cycle after another has none:
                                 # the latch is already open)
    d_before: int                # D at the start
    d_events: tuple              # ((ns, level), ...)
    point: Point | None = None

    @property
    def windows(self) -> int:
        return 2 if self.kind == "condition" else 4


@dataclass(frozen=True)
class Plan:
    cycles: tuple
    tail: float                  # ns: the last opening edge
    stop: float
    window: float
    lead: float                  # ns: half the longest source ramp

    def clock_events(self) -> list:
        """(time, open) of every clock edge after t = 0 (open at t = 0)."""
        w = self.window
        out = [(w, False)]
        for c in self.cycles:
            out += [(c.start, True)] + ([] if c.kind == "condition" else [(c.start + 2 * w, False)])
        return out + [(self.tail, True)]

    def d_events(self) -> list:
        return [e for c in self.cycles for e in c.d_events]

    def of(self, kind: str, label: str) -> Cycle:
        return next(c for c in self.cycles if c.kind == kind and c.label == label)

    def after(self, cycle: Cycle) -> float:
        """The next opening edge after `cycle`'s (a cycle that closes: every kind but condition)."""
        later = [c.start for c in self.cycles if c.start > cycle.start]
        return min(later) if later else self.tail


def check_sweep(cfg: dict) -> None:
    w, sweep = cfg["window"], cfg["sweep"]
    if not (-w <= sweep["last"] < sweep["first"] <= w) or int(sweep["points"]) < 2:
        raise S.SpecError(f"cse_bench.sweep {sweep}: need -window <= last < first <= window "
                          f"(window {w} ns) and at least 2 points")


def sweep_points(sweep: dict | None = None) -> list:
    """The sweep's stimuli, in run order: D rising at each offset from first to last, then D
    falling (points of one edge in a row need one conditioning period each, see plan).
    `sweep`: first, last, points; default cse_bench.sweep."""
    cfg = _cfg()
    s = sweep or cfg["sweep"]
    check_sweep({**cfg, "sweep": s})
    n = int(s["points"])
    offsets = [s["first"] + (s["last"] - s["first"]) * k / (n - 1) for k in range(n)]
    return [Point(edge, round(off, 9)) for edge in EDGES for off in offsets]


def plan(points: list, vectors: bool, slope: Slope) -> Plan:
    """The cycles of one session: the vector cycles (when asked), then each point after its
    conditioning: the latch held open two windows more, D moving to the point's starting level
    one window in ("reset"; first a "prime" period moving D to the other level when D is at the
    starting level already), so every point starts from the same history whatever ran before."""
    w = _cfg()["window"]
    lead = max(slope.ramp(e) for e in EDGES) / 2
    cycles, start, d = [], 2 * w, 0
    if vectors:
        for label in TRANSITIONS:
            new = int(label[-1])
            cycles.append(Cycle("energy", label, start, d, ((start + w, new),) if new != d else ()))
            start, d = start + 4 * w, new
        for edge in EDGES:
            new = 1 if edge == "rise" else 0
            if d == new:
                raise BenchError("the opaque vectors must move D")
            cycles.append(Cycle("opaque", f"opaque_{edge}", start, d, ((start + 3 * w, new),)))
            start, d = start + 4 * w, new
    for k, p in enumerate(points):
        new = 1 if p.edge == "rise" else 0
        for label, level in (("prime", new), ("reset", 1 - new)):
            if d != level:
                cycles.append(Cycle("condition", f"{k} {label}", start, d, ((start + w, level),)))
                start, d = start + 2 * w, level
        cycles.append(Cycle("point", str(k), start, d, ((start + 2 * w - p.offset, new),), p))
        start, d = start + 4 * w, new
    return Plan(tuple(cycles), tail=start, stop=start + 2 * w, window=w, lead=lead)

# --------------------------------------------------------------------------- the deck
@dataclass(frozen=True)
class Bench:
    """What one bench runs: the DUT's netlist and latch record, the reference inverter."""
    dut: lb.Dut
    latch: Latch
    ref: lb.Dut
    corner: str

    @property
    def name(self) -> str:
        return self.dut.subckt

    @property
    def where(self) -> str:
        """The cell, its netlist's source and the corner, for a one-line error."""
        return f"{self.name} ({self.dut.source}) at {self.corner}"


def _pwl(events: list, start_level: int, slope: Slope, vdd: float) -> str:
    """The driver input's ramps that put the pin at the levels of `events` [(ns, pin level)]:
    the driver inverts, so the input is at the other level; each ramp is centred on its time."""
    n = sim.num
    level = 1 - start_level
    pts = [f"0 {n(level * vdd)}"]
    for t, pin_level in sorted(events):
        new = 1 - pin_level
        if new == level:
            continue
        r = slope.ramp("rise" if new else "fall")
        pts += [f"{n(t - r / 2)}n {n(level * vdd)}", f"{n(t + r / 2)}n {n(new * vdd)}"]
        level = new
    return " ".join(pts)


def _dut_line(b: Bench, p: str) -> str:
    sup = S.spec()["library"]["supplies"]
    lt = b.latch
    nets = {sup["power"]: f"{p}_vcell", sup["nwell"]: f"{p}_vcell", sup["ground"]: "0", sup["pwell"]: "0",
            lt.data: f"{p}_d", lt.enable: f"{p}_ck", lt.output: f"{p}_q"}
    nets = {k.upper(): v for k, v in nets.items()}
    if set(nets) != {x.upper() for x in b.dut.ports}:
        raise BenchError(f"{b.name} has ports {list(b.dut.ports)}; the bench needs exactly {sorted(nets)} "
                         f"(data {lt.data}, clock {lt.enable}, output {lt.output}, four supplies)")
    return f"x{p}_dut {' '.join(nets[x.upper()] for x in b.dut.ports)} {b.dut.subckt}"


def _copy(deck: fo4.Deck, b: Bench, fanout: int, vdd: float) -> list:
    """One whole bench for one fanout: its sources, drivers, the DUT, its load and supplies."""
    fan = _ch()["fo4_fanout"]
    p = f"f{fanout}"
    for pin, stage in (("d", "data"), ("ck", "clock")):
        supply = f"{p}_v{stage}"
        deck.cell(f"{p}_{pin}src", f"{p}_{pin}drv", tag=f"{p}_{pin}drv", power=supply, nwell=supply)
        deck.cell(f"{p}_{pin}drv", f"{p}_{pin}dm", copies=fan - 1, tag=f"{p}_{pin}dum", power=supply, nwell=supply)
        deck.cell(f"{p}_{pin}dm", f"{p}_{pin}dml", copies=(fan - 1) * fan, tag=f"{p}_{pin}duml",
                  power=f"{p}_venv", nwell=f"{p}_venv")
    deck.cell(f"{p}_q", f"{p}_l1", copies=fanout, tag=f"{p}_load1", power=f"{p}_vload", nwell=f"{p}_vload")
    deck.cell(f"{p}_l1", f"{p}_l2", copies=fanout * fan, tag=f"{p}_load2", power=f"{p}_vload",
              nwell=f"{p}_vload")
    return [*(f"v{s}_{p} {p}_v{s} 0 {sim.num(vdd)}" for s in SUPPLIES),
            f"vsd_{p} {p}_ddrv {p}_d 0", f"vsck_{p} {p}_ckdrv {p}_ck 0", _dut_line(b, p)]


def _sources(b: Bench, fanout: int, pl: Plan, slope: Slope, vdd: float) -> list:
    p = f"f{fanout}"
    clock = [(t, b.latch.active if is_open else 1 - b.latch.active) for t, is_open in pl.clock_events()]
    return [f"vdsrc_{p} {p}_dsrc 0 pwl({_pwl(pl.d_events(), 0, slope, vdd)})",
            f"vcksrc_{p} {p}_cksrc 0 pwl({_pwl(clock, b.latch.active, slope, vdd)})"]


def vectors(fanout: int) -> list:
    """The waveform columns of one copy: PROBES, then the sense and supply currents."""
    p = f"f{fanout}"
    return ([f"v({p}_{x})" for x in PROBES] + [f"i(vsd_{p})", f"i(vsck_{p})"]
            + [f"i(v{s}_{p})" for s in SUPPLIES])


def deck(b: Bench, plans: dict, slope: Slope) -> str:
    """One session: a copy of the bench per fanout (key of `plans`), each on its own plan."""
    n = sim.num
    vdd = sim.supply(b.corner)
    lib = S.spec()["liberty"]
    inv = fo4.Deck(b.ref.subckt, list(b.ref.ports), "A", "Y")
    copies = [line for f, pl in plans.items() for line in (*_sources(b, f, pl, slope, vdd), *_copy(inv, b, f, vdd))]
    stop = max(pl.stop for pl in plans.values())
    return "\n".join([
        f"* clocked-storage-element bench of {b.name} ({b.dut.source}) at {b.corner} (etchsizer.sim.cse)",
        sim.corner_header(b.corner),
        f".include {Path(b.ref.netlist).resolve()}",
        f".include {Path(b.dut.netlist).resolve()}",
        *(fo4.scaled_subckt(b.ref.netlist, b.ref.subckt, k) for k in sorted(inv.scales) if k > 1),
        *copies, *inv.lines,
        f".option klu chgtol={n(lib['chgtol'])} trtol={n(lib['trtol'])}",
        ".control",
        f"tran {n(_cfg()['max_step'])}n {n(stop)}n",
        f"wrdata cse.dat {' '.join(v for f in plans for v in vectors(f))}",
        ".endc",
        ".end"]) + "\n"


def traces(result: sim.Result, fanouts) -> dict:
    """fanout -> {t (ns), d, ck, q, l1, l2 (V), i_d, i_ck and each supply's current (A)}."""
    table = result.table("cse.dat")
    out = {}
    for f in fanouts:
        p = f"f{f}"
        tr = {"t": table["time"] * 1e9}
        tr.update({x: table[f"v({p}_{x})"] for x in PROBES})
        tr["i_d"], tr["i_ck"] = table[f"i(vsd_{p})"], table[f"i(vsck_{p})"]
        tr.update({s: table[f"i(v{s}_{p})"] for s in SUPPLIES})
        out[f] = tr
    return out


def session(b: Bench, plans: dict, slope: Slope, folder: Path) -> tuple:
    """Run one session: (traces per fanout, seconds)."""
    result = sim.run(deck(b, plans, slope), folder, name="cse")
    return traces(result, list(plans)), result.seconds
