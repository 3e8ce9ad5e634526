"""Reading a session of the clocked-storage-element bench (etchsizer.sim.cse, where the bench and
its figures are defined): the levels at the end of every window, the vector cycles' figures, what
each point of the D-to-clock sweep shows, and the setup and hold searches over the points.

A point is one clock cycle of the bench after its conditioning period: the latch opens with D at
the level the point starts from, D moves to the other level at the point's offset before the
closing edge (a negative offset: after it), the latch closes, stays opaque for two windows and
opens again with D still at the new level: the next point's conditioning starts there.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

from .. import spec as S
from . import wave
from .cse_deck import EDGES, SUPPLIES, TRANSITIONS, Bench, BenchError, Plan, Point

@dataclass(frozen=True)
class CycleTimes:
    """Source times (ns) of a point's cycle: the opening edge, D's edge, the closing edge, the
    next opening edge, and the end of the search (before the next cycle moves D)."""
    start: float
    d_edge: float
    close: float
    next_open: float
    end: float
    lead: float                  # half the longest source ramp: a window starts this much early
    window: float                # the schedule's window: Q's drift is read over the last one


@dataclass
class PointResult:
    point: Point
    offset: float | None         # ns at the pins: closing edge 50 % minus D 50 %
    dq: float | None             # ns: D 50 % to Q 50 % (Q's last crossing toward D's new level)
    clk_q: float | None          # ns: closing clock edge 50 % to the same Q crossing
    failed: bool                 # the latch did not pass D in its cycle
    reason: str                  # "" | "runaway" (Q moved only after the next opening) | "late"
                                 # (after cse_bench.runaway) | "missing" (no Q edge at all)
    held: bool                   # not passed, Q strayed no more than push_out x VDD from its rail
                                 # and is back on it (settled) at the end of the opaque phase
    excursion: float             # V: Q's largest distance from its starting rail, D's edge to the
                                 # next opening
    q_end: float                 # V: Q at the end of the opaque phase
    drift: float                 # V: how far Q moved over the last window of the opaque phase


def rail_of(volts: float, vdd: float, margin: float):
    """0 or 1 when within `margin` (V) of that rail, else None."""
    if abs(volts) <= margin:
        return 0
    if abs(volts - vdd) <= margin:
        return 1
    return None


def pin_edges(active: int) -> dict:
    """The clock pin's edge at the latch's opening and closing."""
    return {"open": "rise" if active else "fall", "close": "fall" if active else "rise"}


def classify(tr: dict, point: Point, ct: CycleTimes, active: int, vdd: float,
             cfg: dict, settle: float, mid: float) -> PointResult:
    """Read one point's cycle from its copy's waveforms (t, d, ck, q: ns and V)."""
    t, q = tr["t"], tr["q"]
    edges = pin_edges(active)
    v0 = 0 if point.edge == "rise" else 1
    t_d = wave.first_crossing(t, tr["d"], mid, point.edge, ct.d_edge - ct.lead, ct.end)
    t_close = wave.first_crossing(t, tr["ck"], mid, edges["close"], ct.close - ct.lead, ct.next_open - ct.lead)
    t_open = wave.first_crossing(t, tr["ck"], mid, edges["open"], ct.next_open - ct.lead, ct.end)
    if None in (t_d, t_close, t_open):
        raise BenchError(f"a pin did not switch in the cycle of {point}: the drivers do not reach the pins")
    q_end = wave.at(t, q, ct.next_open - ct.lead)
    low, high = wave.span(t, q, min(t_d, t_close), ct.next_open - ct.lead)
    excursion = float(high if v0 == 0 else vdd - low)
    in_cycle = wave.last_crossing(t, q, mid, point.edge, ct.d_edge - ct.lead, t_open)
    after = wave.first_crossing(t, q, mid, point.edge, t_open, ct.end)
    took = rail_of(q_end, vdd, settle) == 1 - v0
    if in_cycle is not None and took and in_cycle - t_close <= cfg["runaway"]:
        t_q, failed, reason = in_cycle, False, ""
    elif in_cycle is not None and took:
        t_q, failed, reason = in_cycle, True, "late"
    elif after is not None:
        t_q, failed, reason = after, True, "runaway"
    else:
        t_q, failed, reason = None, True, "missing"
    held = bool(failed and excursion <= cfg["push_out"] * vdd and rail_of(q_end, vdd, settle) == v0)
    drift = abs(q_end - wave.at(t, q, ct.next_open - ct.lead - ct.window))
    return PointResult(point, t_close - t_d, None if t_q is None else t_q - t_d,
                       None if t_q is None else t_q - t_close, failed, reason, held, excursion, q_end, drift)


def floating(r: PointResult, vdd: float, settle: float) -> bool:
    """Q between the rails at the end of the opaque phase and still: a storage node left at a
    mid level with nothing to restore it. A latch near its metastable point is between the
    rails too, but its Q moves away from the middle (it regenerates)."""
    return rail_of(r.q_end, vdd, settle) is None and r.drift <= settle


# --------------------------------------------------------------------------- the searches
def plateau(results: list, edge: str) -> float | None:
    """The minimum D-Q (ns) over the passed points of `edge`."""
    dqs = [r.dq for r in results if r.point.edge == edge and not r.failed]
    return min(dqs) if dqs else None


def setup_ok(r: PointResult, flat: float, push_out: float) -> bool:
    """Passed, with D-Q no more than push_out over the plateau."""
    return not r.failed and r.dq <= (1 + push_out) * flat


@dataclass
class Bracket:
    """Two points of one edge that straddle a boundary: `good` meets the criterion (setup: D-Q
    on its plateau; hold: the stored value survived), `bad` does not."""
    search: str
    edge: str
    good: PointResult
    bad: PointResult

    @property
    def width(self) -> float:
        """ns between the two points' source offsets."""
        return abs(self.good.point.offset - self.bad.point.offset)

    def middle(self) -> Point:
        return Point(self.edge, (self.good.point.offset + self.bad.point.offset) / 2, self.search)

    def narrowed(self, r: PointResult, ok: bool) -> "Bracket":
        return replace(self, good=r) if ok else replace(self, bad=r)

    @property
    def value(self) -> float:
        """The boundary as the good end's pin offset: setup (ns before the closing edge), or
        hold (ns after it)."""
        return self.good.offset if self.search == "setup" else -self.good.offset


def setup_bracket(results: list, edge: str, flat: float, push_out: float, where: str) -> Bracket:
    """Scanning from the earliest D (largest offset) down: the last point on the plateau and the
    first one off it."""
    pts = sorted((r for r in results if r.point.edge == edge), key=lambda r: -r.point.offset)
    if not pts or not setup_ok(pts[0], flat, push_out):
        first = pts[0] if pts else None
        raise BenchError(f"{where}: D {edge} at the sweep's first offset ({first.point.offset if first else '?'} ns "
                         f"before the closing edge) is not on a D-Q plateau (D-Q {first.dq if first else None} ns, "
                         f"minimum {flat} ns): Q does not follow D while transparent")
    for prev, cur in zip(pts, pts[1:]):
        if not setup_ok(cur, flat, push_out):
            return Bracket("setup", edge, prev, cur)
    raise BenchError(f"{where}: D {edge} still reaches Q on its plateau at the sweep's last offset "
                     f"({pts[-1].point.offset} ns): the latch does not close")


def hold_bracket(results: list, edge: str, where: str) -> Bracket:
    """Scanning from the latest D (smallest offset) up: the last point whose stored value
    survived and the first one where it did not."""
    pts = sorted((r for r in results if r.point.edge == edge), key=lambda r: r.point.offset)
    if not pts or not pts[0].held:
        last = pts[0] if pts else None
        raise BenchError(f"{where}: the stored value does not survive D {edge} at the sweep's last offset "
                         f"({last.point.offset if last else '?'} ns; Q strayed "
                         f"{last.excursion if last else '?'} V): the latch does not hold while opaque")
    for prev, cur in zip(pts, pts[1:]):
        if not cur.held:
            return Bracket("hold", edge, prev, cur)
    raise BenchError(f"{where}: the stored value survives D {edge} at every offset: Q never follows D")


# --------------------------------------------------------------------------- reading a session
def _ch() -> dict:
    return S.spec()["characterisation"]


def _cfg() -> dict:
    return S.spec()["cse_bench"]


def _slots(pl: Plan) -> list:
    """(end time, clock open, D level) at the end of every window of the init, vector and
    conditioning cycles, of each point cycle's first window (before D moves) and of the tail's
    first window."""
    w, lead = pl.window, pl.lead
    out, d = [(w - lead, True, 0), (2 * w - lead, False, 0)], 0
    for c in pl.cycles:
        d = c.d_before
        for k in range(c.windows if c.kind != "point" else 1):
            for t, level in c.d_events:
                if t < c.start + k * w + lead:
                    d = level
            out.append((c.start + (k + 1) * w - lead, k < 2, d))
        d = c.d_events[-1][1] if c.d_events else d
    return out + [(pl.tail + w - lead, True, d)]


def check_levels(b: Bench, tr: dict, pl: Plan, vdd: float) -> None:
    """Every pin, Q and the load chain settled at the latch's levels at the end of each window."""
    margin = _ch()["fo4_settle"] * vdd
    q, problems = 0, []
    for end, is_open, d in _slots(pl):
        q = d if is_open else q
        ck = b.latch.active if is_open else 1 - b.latch.active
        want = {"d": d, "ck": ck, "q": q, "l1": 1 - q, "l2": q}
        for node, level in want.items():
            got = wave.at(tr["t"], tr[node], end)
            if abs(got - level * vdd) > margin:
                phase = "transparent" if is_open else "opaque"
                problems.append(f"{node} = {got:.3f} V at {end:.2f} ns ({phase}, D = {d}), a latch's is {level * vdd:.2f} V")
    if problems:
        raise BenchError(f"{b.where}: not a latch, or not settled: {problems[0]}"
                         f"{f' (and {len(problems) - 1} more)' if len(problems) > 1 else ''}")


def _window(pl: Plan, at: float) -> tuple:
    return at - pl.lead, at + pl.window - pl.lead


def read_vectors(b: Bench, tr: dict, pl: Plan, vdd: float) -> dict:
    """Pin capacitances, slews, energies and the opening-edge Clk-Q of one copy."""
    ch = _ch()
    t, w = tr["t"], pl.window
    mid, lo, hi = (ch[k] * vdd for k in ("delay_threshold", "slew_lower", "slew_upper"))
    edges = pin_edges(b.latch.active)
    charge = lambda key, a, z: wave.integral(t, tr[key], a, z) * 1e-9          # A ns -> C
    out = {"energy": {}, "clk_caps": {}, "pin_slew": {}}
    for label in TRANSITIONS:
        c = pl.of("energy", label)
        a, z = c.start - pl.lead, pl.after(c) - pl.lead
        out["energy"][label] = {s: -vdd * charge(s, a, z) * 1e12 for s in SUPPLIES}
    for label, edge in (("0->1", "rise"), ("1->0", "fall")):
        a, z = _window(pl, pl.of("energy", label).start + w)
        sign = 1 if edge == "rise" else -1
        out[f"d_cap_{edge}"] = sign * charge("i_d", a, z) / vdd * 1e12
        out["pin_slew"][("D", edge)] = _slew(t, tr["d"], lo, hi, edge, a, z)
    for label, d in (("0->0", 0), ("1->1", 1)):
        c = pl.of("energy", label)
        for phase, at in (("open", c.start), ("close", c.start + 2 * w)):
            edge = edges[phase]
            a, z = _window(pl, at)
            sign = 1 if edge == "rise" else -1
            out["clk_caps"][(d, edge)] = sign * charge("i_ck", a, z) / vdd * 1e12
            if d == 0:
                out["pin_slew"][("clock", edge)] = _slew(t, tr["ck"], lo, hi, edge, a, z)
    for edge in EDGES:
        out[f"clk_cap_{edge}"] = sum(out["clk_caps"][(d, edge)] for d in (0, 1)) / 2
        at = pl.after(pl.of("opaque", f"opaque_{edge}"))
        a, z = _window(pl, at)
        t_clk = wave.first_crossing(t, tr["ck"], mid, edges["open"], a, z)
        t_q = wave.first_crossing(t, tr["q"], mid, edge, a, z)
        if t_clk is None or t_q is None:
            raise BenchError(f"{b.where}: Q did not {edge} after the opening edge at {at:.2f} ns with D moved while opaque")
        out[f"clk_q_{edge}"] = t_q - t_clk
    bad = {k: v for k, v in out.items() if k.startswith(("d_cap_", "clk_cap_")) and not v > 0}
    if bad:
        raise BenchError(f"{b.where}: non-positive pin capacitance {bad}")
    return out


def _slew(t, v, lo, hi, edge, a, z) -> float:
    got = wave.slew(t, v, lo, hi, edge, a, z)
    if got is None:
        raise BenchError(f"a pin edge ({edge}) did not complete between {a:.2f} and {z:.2f} ns")
    return got / _ch()["slew_derate"]


def read_points(b: Bench, tr: dict, pl: Plan, vdd: float) -> list:
    """Every point cycle of a session, classified; Q must end each opaque phase at a rail."""
    ch = _ch()
    w, settle, mid = pl.window, ch["fo4_settle"] * vdd, ch["delay_threshold"] * vdd
    out = []
    for c in (c for c in pl.cycles if c.kind == "point"):
        nxt = pl.after(c)
        ct = CycleTimes(c.start, c.d_events[0][0], c.start + 2 * w, nxt, nxt + w - pl.lead, pl.lead, w)
        r = classify(tr, c.point, ct, b.latch.active, vdd, _cfg(), settle, mid)
        if floating(r, vdd, settle):
            raise BenchError(f"{b.where}: Q is left still at {r.q_end:.3f} V, between the rails, at the end of the "
                             f"opaque phase after D {c.point.edge} {c.point.offset:.4f} ns before the closing edge: "
                             f"the storage node floats (no keeper restores it)")
        out.append(r)
    return out
