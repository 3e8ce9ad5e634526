"""The clocked-storage-element bench of the latches, set up as Digital System Clocking, ch. 7
Simulation Techniques, sections General simulation setup, Energy Measurements, Automating the
Simulations and CSE flow simulation. Settings: spec `cse_bench`; thresholds: `characterisation`.

    d_src ramp -> [data driver] -> sense -> D                 Q -> fanout x ref -> x fo4_fanout more
                        +-> (fo4_fanout - 1) dummies, each loaded by fo4_fanout more
    ck_src ramp -> [clock driver] -> sense -> GATE / GATE_N
                        +-> (fo4_fanout - 1) dummies, each loaded by fo4_fanout more

The FO4 slope. Once per corner (per process, and cached in <build>/sim/cse/fo4_slope.json under
the corner, the reference netlist's content hash and the spec settings it depends on) the FO4
bench (etchsizer.sim.fo4) runs the RC extraction of the library's reference inverter
(cse_bench.reference); the 20-80 % slews at its input, in_slew_rise and in_slew_fall, are the
FO4 slope. Each source is an ideal full-swing linear ramp with that slope (the rising ramp with
the rise slew: rail to rail in slew x slew_derate / (upper - lower)), into a driver.

The drivers are fixed: one copy of the reference inverter each for D and for the clock pin (the
chapter's fixed-size data input), driving the pin through a 0 V sense source and (fo4_fanout - 1)
dummy copies, each carrying fo4_fanout more: the driver sees the FO4 load it was characterised at,
so a pin of one inverter's capacitance receives the FO4 slope. The slope reaching each pin is
reported (pin_slew, 20-80 % divided by slew_derate). The load is an inverter chain: Q drives
`fanout` reference inverters, which drive fanout x fo4_fanout more (never a bare capacitor). Each
fanout of cse_bench.fanouts is a whole copy of the bench in the same session.

Supplies, one per stage of each copy (Energy Measurements): clock (the clock driver and its
dummies), data (the data driver and its dummies), cell (the DUT's VPWR and VPB; VGND and VNB
at 0), load (both stages of the chain); the dummies' own fanout loads are on a fifth, env, kept
out of every stage's figure. Every inverter's n-well is on its stage's supply.

The schedule (source times; W = cse_bench.window). The clock starts at the latch's active level
(the DC point is a transparent latch holding D = 0), closes at W, opens at 2W. Every cycle after
that is 4W: opening edge at its start, closing edge at +2W; a vector cycle may move D at +W (in
the transparent phase) or at +3W (opaque). A conditioning period is 2W with the latch held open,
D moving at +W. A source edge sits at its ramp's 50 % point; a window runs from half the longest
ramp before its slot's edge to the same point before the next slot.

    energy 0->0, 0->1, 1->1, 1->0  D's old and new value; D moves at +W while transparent.
    opaque_rise, opaque_fall       D moves at +3W while opaque; Q must not, and moves at the next
                                   opening edge (the opening-edge Clk-Q).
    sweep points                   D rising at each offset of cse_bench.sweep (first to last,
                                   `points` of them), then D falling at each. Each point is its
                                   conditioning (`reset`: D moves to the point's starting level;
                                   before it `prime`, moving D to the other level, when D is at the
                                   starting level already), then its cycle: D moves at +2W - offset
                                   and stays through the next opening, where a point that failed
                                   shows its runaway.
    tail                           one more opening edge, for the last point's runaway.

Why each point is conditioned: a clocked inverter's inner node (between its data and its clock
device) floats, or charges through the clock device, while the data device is off, and keeps over
ns the trace of when its stage last switched. Without the conditioning a point's history was the
point before it: on lat_n_1 at ss, D rising 0.17 ns before the closing edge took 398.6 ps to Q
after a D fall that had failed (Q switching at this cycle's opening edge) and 445.3 ps after one
that had passed, and the setup bisection compared points of both histories (setup_rise off by
26 ps). After a reset every point has the same history: D at its starting level since one window
into a transparent phase, 3W - offset before its edge, whatever ran before.

Checks (BenchError, one line naming the cell, its netlist's source and the corner): at the end of
every window of the init, vector and conditioning cycles, of each point cycle's first window and of
the tail's, D, the clock pin, Q and both load stages lie within characterisation.fo4_settle x VDD
of a latch's levels (Q = D while transparent, held while opaque: a latch that does not follow, or
lets D through while opaque, or a swapped D and clock pin, fails here); the sweep's first offset is
on the D-Q plateau and its last one holds; no point leaves Q still between the rails at the end of
its opaque phase: off both rails by more than the settle margin and moved by less than it over the
last window. A D edge near the closing edge leaves a floating storage node (a cut keeper) at a mid
level, where a latch with a keeper regenerates to a rail (a metastable one keeps moving, so it is
not taken for a floating node). The cycles are ns long: a storage node that only leaks away (a cut
keeper droops over ~ms, see views.verilog.latch.hold) shows only through that mid level.

Figures (times in ns, capacitance in pF, energy in pJ; 50 % = delay_threshold x VDD):

  energy[t][s]   VDD x the charge supply s delivers over cycle t (both clock edges and D's), from
                 half the longest ramp before its opening edge to the same point before the next
                 cycle's; STAGES sum to energy_of(t).
  d_cap_rise/fall   charge through D's sense source over the window of D's edge in cycle 0->1 (rise)
                 or 1->0 (fall), / VDD: the latch transparent, Q and its load switching.
  clk_cap_rise/fall  the same through the clock pin's sense source over the opening and the closing
                 edge's windows, named by the pin's edge: the mean of cycles 0->0 and 1->1 (D held
                 at 0 and at 1, each kept in clk_caps).
  pin_slew       20-80 % time / slew_derate reaching D (cycles 0->1, 1->0) and the clock pin (0->0).
  clk_q_rise/fall  opening-edge Clk-Q: the clock pin's 50 % at the opening edge to Q's 50 %, D having
                 moved while opaque (after opaque_rise, opaque_fall); named by Q's edge.
                 clk_q_imbalance = rise - fall.
  sweep points   set by source offsets; each records its pin offset = the closing edge's 50 % at the
                 clock pin minus D's 50 % (positive: D before the closing edge). D-Q: D's 50 % to Q's
                 last 50 % crossing toward D's new level before the next opening edge; Clk-Q: from
                 the closing edge's 50 % to that crossing (negative when Q moved while transparent).
                 Failed (the latch did not pass D): `late` (Q settled at the new level, but more than
                 cse_bench.runaway after the closing edge), `runaway` (Q's edge only after the next
                 opening edge), `missing` (no Q edge up to the end of the next opening's first window).
  dq_rise/fall   the minimum D-Q of the sweep's passed points per D edge (the transparent plateau).
  setup_rise/fall  the pin offset at which D-Q is pushed out by push_out over that minimum. The sweep
                 brackets it (the last point scanning from `first` with D-Q within (1 + push_out) x
                 the minimum, and the next one); `refine` bisection steps on the source offset narrow
                 the bracket, one session per step holding the four searches (setup and hold, both
                 D edges); the good end's pin offset is reported: conservative by at most
                 setup_bracket (source ns).
  hold_rise/fall  the stored value survives D's edge after the closing edge when Q's excursion from
                 its rail, from D's edge (or the closing edge, if earlier) to the next opening edge,
                 is at most push_out x VDD and Q is back within the settle margin of its rail at the
                 end of the opaque phase. Hold is the smallest (D's 50 % minus the closing edge's
                 50 %, at the pins) at which it survives, found as setup is (hold_bracket); negative
                 when D may move before the closing edge. Named by D's edge: hold_rise is D rising
                 over a stored 0.

    python -m etchsizer bench [OUT] [--schematic]   # our latches (RC extraction, or schematic) and the
                                                    # kit's (extracted) at every corner
"""
from __future__ import annotations

import dataclasses
import hashlib
import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec as S
from ..cell import Latch
from ..progress import Progress
from ..views import liberty as lb
from . import fo4
from . import ngspice as sim
from . import sweep as sw
from .cse_deck import (EDGES, STAGES, SUPPLIES, TRANSITIONS, Bench, BenchError, Slope, plan, session,
                       sweep_points)
from .sweep import PointResult

BUILD = S.build_dir() / "sim" / "cse"
MAX_PARALLEL = 2                         # ngspice sessions at once: the machine is shared


def _cfg() -> dict:
    return S.spec()["cse_bench"]


def _ch() -> dict:
    return S.spec()["characterisation"]


# --------------------------------------------------------------------------- the FO4 slope
_REFERENCE: dict = {}
_SLOPES: dict = {}
_LOCK = threading.Lock()
_KEY_LOCKS: dict = {}


def reference(folder: Path | None = None) -> lb.Dut:
    """The RC extraction of the reference inverter (once per folder and process)."""
    from .. import cells
    folder = Path(folder or BUILD / "reference").resolve()
    with _LOCK:
        lock = _KEY_LOCKS.setdefault(("ref", folder), threading.Lock())
    with lock:
        if folder not in _REFERENCE:
            _REFERENCE[folder] = lb.dut(cells.get(_cfg()["reference"]), folder, "extracted")
    return _REFERENCE[folder]


def slope_key(corner: str, ref: lb.Dut) -> str:
    """The corner, the reference netlist's content and the spec settings the FO4 bench reads."""
    ch = _ch()
    settings = {"corner": S.corner(corner), **{k: v for k, v in ch.items() if k.startswith(("fo4", "slew", "delay", "tran"))}}
    digest = hashlib.sha256(Path(ref.netlist).read_bytes())
    digest.update(json.dumps(settings, sort_keys=True).encode())
    return f"{corner}:{ref.subckt}:{digest.hexdigest()[:20]}"


def fo4_slope(corner: str, ref: lb.Dut, folder: Path | None = None) -> Slope:
    """The FO4 slope at `corner`: from memory, else from the folder's JSON cache, else one run
    of the FO4 bench (then stored in both)."""
    folder = Path(folder or BUILD)
    key = slope_key(corner, ref)
    with _LOCK:
        lock = _KEY_LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _SLOPES:
            cache = folder / "fo4_slope.json"
            stored = _read_json(cache).get(key)
            if stored is None:
                got = fo4.fo4(ref.netlist, ref.subckt, corner, folder / "fo4" / corner)
                stored = {"rise": got["in_slew_rise"], "fall": got["in_slew_fall"]}
                with _LOCK:
                    _write_json(cache, {**_read_json(cache), key: stored})
            _SLOPES[key] = Slope(corner, stored["rise"], stored["fall"])
    return _SLOPES[key]


def _read_json(path: Path) -> dict:
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return {}


def _write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    tmp.replace(path)


# --------------------------------------------------------------------------- results
@dataclass
class BenchResult:
    """Figures of one latch at one corner and fanout, in spec units (ns, pF, pJ)."""
    cell: str
    corner: str
    source: str
    fanout: int
    fo4_slope: dict              # edge -> ns, the FO4 slope the ramps carry
    pin_slew: dict               # (pin "D" or "clock", edge) -> ns reaching the pin
    d_cap_rise: float
    d_cap_fall: float
    clk_cap_rise: float
    clk_cap_fall: float
    clk_caps: dict               # (D level, pin edge) -> pF
    clk_q_rise: float            # opening edge, named by Q's edge
    clk_q_fall: float
    dq_rise: float               # minimum D-Q of the sweep, named by D's edge
    dq_fall: float
    setup_rise: float
    setup_fall: float
    hold_rise: float
    hold_fall: float
    setup_bracket: dict          # edge -> ns of source offset the final bracket spans
    hold_bracket: dict
    energy: dict                 # transition -> supply -> pJ
    points: list = field(default_factory=list)      # every PointResult, sweep and refinement
    seconds: dict = field(default_factory=dict)     # "main", "refine" (list), "total"

    @property
    def clk_q_imbalance(self) -> float:
        return self.clk_q_rise - self.clk_q_fall

    def energy_of(self, transition: str, stages=STAGES) -> float:
        return sum(self.energy[transition][s] for s in stages)


def sweep_data(result: BenchResult, edge: str | None = None) -> list:
    """(edge, pin offset ns, D-Q ns, Clk-Q ns, failed) of the sweep's points, by offset."""
    pts = [r for r in result.points if r.point.search == "sweep" and edge in (None, r.point.edge)]
    return [(r.point.edge, r.offset, r.dq, r.clk_q, r.failed)
            for r in sorted(pts, key=lambda r: (r.point.edge, -r.offset))]


# --------------------------------------------------------------------------- one cell, one corner
# One D edge's searches, then the other's: a session needs a priming period only where D's edge changes.
SEARCHES = (("setup", "rise"), ("hold", "rise"), ("setup", "fall"), ("hold", "fall"))


def brackets(b: Bench, pts: list) -> tuple:
    """({(search, edge): the sweep's Bracket of that boundary}, {edge: the D-Q plateau})."""
    push, where = _cfg()["push_out"], b.where
    flat = {e: sw.plateau(pts, e) for e in EDGES}
    for e, v in flat.items():
        if v is None:
            raise BenchError(f"{where}: D {e} never reached Q within its cycle at any offset: Q does not follow D")
    return {("setup", e): sw.setup_bracket(pts, e, flat[e], push, where) for e in EDGES} | \
           {("hold", e): sw.hold_bracket(pts, e, where) for e in EDGES}, flat


def _ok(key: tuple, r: PointResult, flat: dict) -> bool:
    search, edge = key
    return sw.setup_ok(r, flat[edge], _cfg()["push_out"]) if search == "setup" else r.held


_RESULTS: dict = {}


def instance(dut: lb.Dut) -> dict:
    """Every field of the DUT but its netlist's path: the subckt, the port order the bench's instance
    line connects by (the same netlist with two ports exchanged is another circuit) and the source."""
    return {f.name: getattr(dut, f.name) for f in dataclasses.fields(dut) if f.name != "netlist"}


def result_key(dut: lb.Dut, latch: Latch, corner: str, fanouts: list, ref: lb.Dut, sweep: dict | None) -> str:
    """What a bench run's figures depend on: the netlist's content (not its folder), the instance
    (instance()) of the DUT and of the reference inverter (the deck connects both by their ports), the
    latch, the corner, the fanouts and sweep, the FO4 slope's own key and every spec section the bench
    reads."""
    settings = {"cse_bench": _cfg(), "characterisation": _ch(), "liberty": S.spec()["liberty"],
                "sweep": sweep, "fanouts": fanouts, "latch": repr(latch), "instance": instance(dut),
                "reference": instance(ref)}
    digest = hashlib.sha256(Path(dut.netlist).read_bytes())
    digest.update(json.dumps(settings, sort_keys=True, default=str).encode())
    return f"{dut.subckt}:{slope_key(corner, ref)}:{digest.hexdigest()[:24]}"


def bench(dut: lb.Dut, latch: Latch, corner: str, folder: Path | None = None, fanouts=None,
          ref: lb.Dut | None = None, cache: Path | None = None, sweep: dict | None = None) -> list:
    """The bench of one latch netlist (any netlist, subckt and Latch record: ours or a kit cell's)
    at one corner: [BenchResult per fanout]. One session holds every vector and the whole sweep
    of every fanout's copy; each refinement step is one more session holding the four searches
    of every copy. `cache`: the folder of the FO4 slope's cache (default the bench's build folder);
    `sweep`: the D-to-clock sweep (first, last, points; default cse_bench.sweep).

    A process runs each distinct bench once: the same netlist text, instance ports, latch, corner and
    settings (result_key) give the results of the first run again, as the FO4 slope does, so the report,
    the planted faults and their checks share runs. A run that raises is not kept."""
    fanouts = list(fanouts or _cfg()["fanouts"])
    ref = ref or reference()
    key = result_key(dut, latch, corner, fanouts, ref, sweep)
    with _LOCK:
        lock = _KEY_LOCKS.setdefault(("bench", key), threading.Lock())
    with lock:
        if key not in _RESULTS:
            _RESULTS[key] = _run_bench(dut, latch, corner, folder, fanouts, ref, cache, sweep)
    return list(_RESULTS[key])


def _run_bench(dut: lb.Dut, latch: Latch, corner: str, folder: Path | None, fanouts: list,
               ref: lb.Dut, cache: Path | None, sweep: dict | None) -> list:
    t0 = time.perf_counter()
    folder = Path(folder or BUILD / corner / dut.subckt)
    slope = fo4_slope(corner, ref, cache)
    b = Bench(dut, latch, ref, corner)
    vdd = sim.supply(corner)
    main = plan(sweep_points(sweep), True, slope)
    trs, main_s = session(b, {f: main for f in fanouts}, slope, folder / "main")
    figs, pts, found, flat = {}, {}, {}, {}
    for f in fanouts:
        sw.check_levels(b, trs[f], main, vdd)
        figs[f] = sw.read_vectors(b, trs[f], main, vdd)
        pts[f] = sw.read_points(b, trs[f], main, vdd)
        found[f], flat[f] = brackets(b, pts[f])
    refine_s = []
    for step in range(int(_cfg()["refine"])):
        plans = {f: plan([found[f][k].middle() for k in SEARCHES], False, slope) for f in fanouts}
        trs, sec = session(b, plans, slope, folder / f"refine{step + 1}")
        refine_s.append(sec)
        for f in fanouts:
            sw.check_levels(b, trs[f], plans[f], vdd)
            got = sw.read_points(b, trs[f], plans[f], vdd)
            pts[f] += got
            found[f] = {k: found[f][k].narrowed(r, _ok(k, r, flat[f])) for k, r in zip(SEARCHES, got)}
    seconds = {"main": main_s, "refine": refine_s, "total": time.perf_counter() - t0}
    return [_result(b, f, figs[f], pts[f], found[f], flat[f], slope, seconds) for f in fanouts]


def _result(b: Bench, fanout: int, figs: dict, pts: list, found: dict, flat: dict, slope: Slope,
            seconds: dict) -> BenchResult:
    return BenchResult(
        cell=b.name, corner=b.corner, source=b.dut.source, fanout=fanout,
        fo4_slope={"rise": slope.rise, "fall": slope.fall}, pin_slew=figs["pin_slew"],
        d_cap_rise=figs["d_cap_rise"], d_cap_fall=figs["d_cap_fall"],
        clk_cap_rise=figs["clk_cap_rise"], clk_cap_fall=figs["clk_cap_fall"], clk_caps=figs["clk_caps"],
        clk_q_rise=figs["clk_q_rise"], clk_q_fall=figs["clk_q_fall"],
        dq_rise=flat["rise"], dq_fall=flat["fall"],
        setup_rise=found[("setup", "rise")].value, setup_fall=found[("setup", "fall")].value,
        hold_rise=found[("hold", "rise")].value, hold_fall=found[("hold", "fall")].value,
        setup_bracket={e: found[("setup", e)].width for e in EDGES},
        hold_bracket={e: found[("hold", e)].width for e in EDGES},
        energy=figs["energy"], points=pts, seconds=seconds)


# --------------------------------------------------------------------------- the library's latches
def our_latch(cell, folder: Path, source: str = "extracted") -> tuple:
    """(netlist, Latch) of one of our latches: its RC extraction, or its schematic."""
    return lb.dut(cell, Path(folder), source), cell.latch


def kit_latch(name: str, folder: Path) -> tuple:
    """(netlist, Latch) of a kit latch, extracted by the same Magic script as ours."""
    from ..signoff import extract
    from .pincap import kit_style_latch
    rcx = extract.extract_kit_cell(name, Path(folder))
    return lb.Dut(Path(rcx.path), rcx.subckt, tuple(rcx.ports), "extracted"), kit_style_latch(rcx.ports)


def latches(folder: Path, source: str = "extracted") -> list:
    """[(netlist, Latch)] of our latches and their kit counterparts, in pairs."""
    from .. import cells as C
    from ..signoff.extract import kit_counterpart
    out = []
    for cell in (c for c in C.all_cells() if c.sequential):
        out += [our_latch(cell, folder / "netlists" / cell.name, source),
                kit_latch(kit_counterpart(cell), folder / "netlists")]
    return out


def bench_all(corners=None, source: str = "extracted", folder: Path | None = None) -> list:
    """Every latch (ours and the kit's) at every corner: [BenchResult], cells within a corner
    in pairs; at most MAX_PARALLEL sessions at once, one folder per run."""
    folder = Path(folder or BUILD)
    corners = list(corners or S.spec()["corners"])
    progress = Progress("bench")
    ref = progress.step("reference inverter extracted", reference, folder / "reference")
    duts = progress.step("latches extracted", latches, folder, source)
    slope = lambda k: progress.step(f"FO4 slope at {k}", fo4_slope, k, ref, folder)
    run = lambda job: progress.step(f"{job[0][0].subckt} at {job[1]}", bench, job[0][0], job[0][1], job[1],
                                    folder / job[1] / job[0][0].subckt, None, ref, folder)
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        list(pool.map(slope, corners))
        done = list(pool.map(run, [(d, k) for k in corners for d in duts]))
    return [r for rs in done for r in rs]


# --------------------------------------------------------------------------- the command
PS, FF, FJ = 1e3, 1e3, 1e3                 # ns -> ps, pF -> fF, pJ -> fJ for the printed table
FIGURES = (("dq_r", "dq_rise", PS), ("dq_f", "dq_fall", PS), ("ckq_r", "clk_q_rise", PS),
           ("ckq_f", "clk_q_fall", PS), ("imbal", "clk_q_imbalance", PS), ("su_r", "setup_rise", PS),
           ("su_f", "setup_fall", PS), ("ho_r", "hold_rise", PS), ("ho_f", "hold_fall", PS),
           ("CD_r", "d_cap_rise", FF), ("CD_f", "d_cap_fall", FF), ("Cck_r", "clk_cap_rise", FF),
           ("Cck_f", "clk_cap_fall", FF))


def table(results: list) -> list:
    """The printed lines: one row of figures per cell, corner and fanout, then its energies."""
    head = f"{'cell':26} {'corner':7} {'fo':>3} " + " ".join(f"{h:>7}" for h, _, _ in FIGURES) + f" {'run_s':>6}"
    lines = ["CSE bench: D-Q (min over the sweep, by D's edge) and Clk-Q (opening edge, by Q's edge) in ps, "
             "imbal = Clk-Q rise - fall; setup and hold (by D's edge) in ps; pin capacitance in fF", head]
    for r in results:
        lines.append(f"{r.cell:26} {r.corner:7} {r.fanout:3d} "
                     + " ".join(f"{getattr(r, key) * k:7.2f}" for _, key, k in FIGURES)
                     + f" {r.seconds['total']:6.1f}")
    lines += ["", "Slopes in ps (20-80 %): the FO4 slope the ramps carry, and what reaches D and the clock pin",
              f"{'cell':26} {'corner':7} {'fo':>3} " + " ".join(f"{h:>7}" for h in
                                                               ("fo4_r", "fo4_f", "D_r", "D_f", "ck_r", "ck_f"))]
    for r in results:
        slopes = [r.fo4_slope["rise"], r.fo4_slope["fall"], *(r.pin_slew[(p, e)] for p in ("D", "clock") for e in EDGES)]
        lines.append(f"{r.cell:26} {r.corner:7} {r.fanout:3d} " + " ".join(f"{v * PS:7.2f}" for v in slopes))
    lines += ["", "Energy per cycle in fJ, by supply (env: the drivers' dummy loads, in no stage)",
              f"{'cell':26} {'corner':7} {'fo':>3} {'D':>5} " + " ".join(f"{s:>7}" for s in SUPPLIES)
              + f" {'stages':>7}"]
    for r in results:
        for tr in TRANSITIONS:
            e = r.energy[tr]
            lines.append(f"{r.cell:26} {r.corner:7} {r.fanout:3d} {tr:>5} " + " ".join(f"{e[s] * FJ:7.2f}" for s in SUPPLIES)
                         + f" {r.energy_of(tr) * FJ:7.2f}")
    return lines


def figures(r: BenchResult) -> dict:
    """The figures of a result in spec units (no points), for a JSON file or a report."""
    keys = [key for _, key, _ in FIGURES]
    return {"cell": r.cell, "corner": r.corner, "source": r.source, "fanout": r.fanout,
            **{k: getattr(r, k) for k in keys}, "energy": r.energy,
            "pin_slew": {f"{pin} {edge}": v for (pin, edge), v in r.pin_slew.items()},
            "fo4_slope": r.fo4_slope, "setup_bracket": r.setup_bracket, "hold_bracket": r.hold_bracket,
            "seconds": r.seconds}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    source = "schematic" if "--schematic" in argv else "extracted"
    out = S.out_dir([a for a in argv if a != "--schematic"], "sim/cse")
    start = time.perf_counter()
    results = bench_all(source=source, folder=out)
    for line in table(results):
        print(line)
    (out / "bench.json").write_text(json.dumps([figures(r) for r in results], indent=1) + "\n")
    print(f"{len(results)} benches, {MAX_PARALLEL} at a time, {time.perf_counter() - start:.1f} s wall; "
          f"figures in {out / 'bench.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
