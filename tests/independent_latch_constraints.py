"""Independent check of the latches' constraint entries in the committed Liberty: D's setup and hold
against the enable edge each timing_type names, and the enable's min_pulse_width, re-run in plain
ngspice decks written here. Nothing of etchsizer.views.sequential or etchsizer.sim.ngspice is used:
only the cell records, the RC extractions (etchsizer.views.liberty.dut), the Liberty reader, the
trimmed model library and the spec's numbers.

The criterion (the product's documented definitions, written again here):
  setup  D's 50 % point `offset` before the named enable edge's 50 % point passes when Q ends within
         `degrade` x VDD of D's new value and its D->Q delay (50 %-50 %) is no more than
         (1 + degrade) x the D->Q delay of the same D edge through the latch held transparent;
  hold   D's 50 % point `offset` after the named edge passes when Q never strays more than
         `degrade` x VDD from the value it held, and ends there;
  pulse  D changed while the latch is opaque, then an enable pulse `width` wide (50 %-50 %), of the
         level the table's name gives (rise_constraint: a high pulse), passes when Q ends at D's new
         value and its enable->Q delay (leading edge's 50 % to Q's 50 %) is no more than
         (1 + degrade) x that of a pulse that never ends; the entry is the larger of the D edges'.
An entry v is confirmed when the deck passes at v + tol and fails at v - tol (for the pulse: both D
edges pass at v + tol, and one fails at v - tol), tol = max(rel |v|, abs) of the spec's
liberty.latch.constraint_match.

How the decks differ from the product's: every copy starts transparent (the DC operating point sets
Q) and the reference delays come from copies whose enable never closes (setup) or whose pulse never
ends; each copy's first ramp starts LEAD after t = 0; D moves GAP after the latch is opaque in a pulse
copy; Q is watched OBSERVE past the last ramp; ngspice's own sparse solver and trap integration with
the step control of STEP_OPTIONS and MAX_STEP; copies are grouped COPIES to a deck, the two sides of
an entry side by side (their edges almost line up, so they share the time steps).
A timing_type naming the opening edge (a wrong file) is run as stated: the copy closes first and D
is taken against the opening edge.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import models
from etchsizer.views import liberty as Lb

LATCHES = ("lat_p_1", "lat_n_1")
CORNERS = tuple(S.spec()["corners"])
CH = S.spec()["characterisation"]
LATCH_CFG = S.spec()["liberty"]["latch"]
DEGRADE = LATCH_CFG["degrade"]
SUPPLIES = S.spec()["library"]["supplies"]
EDGES = ("rise", "fall")

LEAD = 0.2          # ns of quiet before a copy's first ramp
GAP = 1.0           # ns a copy waits, once the latch is opaque, before D or the enable moves again
OBSERVE = 3.0       # ns Q is watched after the last ramp ends
COPIES = 4          # latch copies per deck: at a 10 ps ceiling the committed entries took 123 s of CPU at 4,
                    # 128 at 3, 134 at 2, 136 at 6 and 155 at 8
WORKERS = 2         # ngspice runs at once
# Step control: trap with a tighter reltol and charge tolerance than ngspice's, and a 20 ps ceiling.
# Over all 312 entries the deck's own thresholds (bisected to 0.09 ps) moved by 1.4 ps at most from a
# 10 ps ceiling (setup against the slowest clock edge, where the push-out is flattest), and 20 of the
# worst lay within 1.4 ps of a 2 ps ceiling with reltol 1e-5. gmin: the default 1e-12 moves the
# latch's closing by 1.5 ps (1e-15 and 1e-18 agree within 0.15 ps at tt); below 1e-15 the DC operating
# point of some decks at -40 C does not converge.
MAX_STEP = 0.02     # ns
STEP_OPTIONS = "reltol=2e-4 chgtol=1e-17 gmin=1e-15"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


# --------------------------------------------------------------------------- the entries of a file
@dataclass(frozen=True)
class Entry:
    """One constraint figure of a Liberty file, with what its deck needs to know from the file."""
    cell: str            # cell name as in the file
    corner: str
    kind: str            # setup | hold | pulse
    edge: str            # setup/hold: D's edge (rise_constraint: rise); pulse: the pulse's leading edge
    against: str         # setup/hold: the enable edge the timing_type names; pulse: the leading edge
    clock: float         # the enable's 20-80 % slew, ns (index_1)
    data: float          # D's 20-80 % slew, ns (index_2; pulse: the spec's pulse data slew)
    value: float         # ns
    where: tuple         # (pin, table key, i, j): where the file holds it

    def show(self) -> str:
        pin, key, i, j = self.where
        return f"{self.cell} {self.corner} {pin} {key}[{i}][{j}] = {self.value:.7g}"


TIMING = re.compile(r"^(setup|hold)_(rising|falling):(rise|fall)_constraint$")
PULSE = re.compile(r"^(rise|fall)_constraint$")
ING = {"rising": "rise", "falling": "fall"}


def lib_path(corner: str) -> Path:
    """The committed Liberty file of a corner (spec views.liberty)."""
    views = S.spec()["views"]
    name = views["liberty"]["file"].format(lib=S.spec()["library"]["name"],
                                           corner=S.corner(corner)["kit_liberty"].split("__", 1)[1])
    return Path(__file__).resolve().parents[1] / views["dir"] / name


def pulse_data_slew() -> float:
    return CH["index_slew"][LATCH_CFG["constraint"]["pulse_data_slew_index"]]


def entries(text: str, corner: str, cells=LATCHES) -> list:
    """Every setup, hold and min pulse width entry of the latches in a Liberty text."""
    names = {C.get(c).name for c in cells}
    out = []
    for (cell, pin, key), table in Lb.tables(text).items():
        if cell not in names:
            continue
        latch = C.get(cell.split("__", 1)[1]).latch
        m = TIMING.match(key)
        if m and pin == latch.data:
            kind, against, edge = m.group(1), ING[m.group(2)], m.group(3)
            out += [Entry(cell, corner, kind, edge, against, clk, dat, table.values[i][j], (pin, key, i, j))
                    for i, clk in enumerate(table.index_1) for j, dat in enumerate(table.index_2)]
        p = PULSE.match(key)
        if p and pin == latch.enable:
            lead = p.group(1)
            out += [Entry(cell, corner, "pulse", lead, lead, clk, pulse_data_slew(), v, (pin, key, 0, i))
                    for i, (clk, v) in enumerate(zip(table.index_1, table.values[0]))]
    return out


def committed(corner: str) -> list:
    return entries(lib_path(corner).read_text(), corner)


# --------------------------------------------------------------------------- one trial copy
@dataclass(frozen=True)
class Trial:
    """One latch copy: an entry's problem tried at `value` (None: the reference copy) for one D edge."""
    cell: str
    corner: str
    kind: str            # setup | hold | pulse
    d_edge: str
    against: str         # enable edge (setup/hold: the named edge; pulse: the leading edge)
    clock: float
    data: float
    value: float | None


def full_ramp(slew: float) -> float:
    """0-100 % time of a linear ramp whose 20-80 % time is `slew`."""
    return slew * CH["slew_derate"] / (CH["slew_upper"] - CH["slew_lower"])


def pwl(start: float, edges: list, vdd: float) -> str:
    """A 0/1 signal from level `start`, each edge (t50, ramp) toggling it (ramps must not overlap)."""
    pts, level = [(0.0, start)], start
    for t50, ramp in edges:
        a, b = t50 - ramp / 2, t50 + ramp / 2
        assert a > pts[-1][0], f"ramps overlap at {t50} ns"
        level = 1 - level
        pts += [(a, 1 - level), (b, level)]
    return " ".join(f"{t:.9g}n {v * vdd:.9g}" for t, v in pts)


def pulse_pwl(base: int, t_lead: float, width: float, ramp: float) -> list:
    """[(t ns, level 0..1)] of a pulse away from `base` whose ramps' 50 % points are `width` apart:
    the lower of the leading ramp and the trailing one (a triangle when they overlap, nothing when
    its top does not leave the base)."""
    a0, a1 = t_lead - ramp / 2, t_lead + ramp / 2
    b0, b1 = t_lead + width - ramp / 2, t_lead + width + ramp / 2
    if b0 >= a1:
        away = [(a0, 0.0), (a1, 1.0), (b0, 1.0), (b1, 0.0)]
    else:
        top = (t_lead + width / 2 - a0) / ramp
        away = [(a0, 0.0), (t_lead + width / 2, top), (b1, 0.0)] if top > 0 else []
    return [(t, base + (1 - 2 * base) * x) for t, x in away]


def copy(t: Trial, tag: str, vdd: float, ports: tuple, load: float) -> tuple:
    """(deck lines of one copy, its stop time ns)."""
    latch = C.get(t.cell.split("__", 1)[1]).latch
    rc, rd = full_ramp(t.clock), full_ramp(t.data)
    op = int(latch.active)
    new = 1 if t.d_edge == "rise" else 0
    level_after = 1 if t.against == "rise" else 0        # the enable after the named (or leading) edge
    mid = f"{CH['delay_threshold'] * vdd:.9g}"
    meas = []
    if t.kind in ("setup", "hold"):
        v = 0.0 if t.value is None else t.value
        d_off = -v if t.kind == "setup" else v             # D's 50 % relative to the named edge's
        pre = level_after == op and t.value is not None   # the named edge opens: close the latch first,
        first = min(-rc / 2, d_off - rd / 2)              # GAP before D or the enable moves
        t_a = LEAD - first + ((GAP + rc) if pre else 0)
        t_d = t_a + d_off
        if t.value is None:                               # reference: the enable stays open
            e_src = f"{op * vdd:.9g}"
        else:
            edges = ([(t_a + first - GAP - rc / 2, rc)] if pre else []) + [(t_a, rc)]
            e_src = f"pwl({pwl(op, edges, vdd)})"
        d_src = f"pwl({pwl(1 - new, [(t_d, rd)], vdd)})"
        stop = max(t_a + rc / 2, t_d + rd / 2) + OBSERVE
        if t.kind == "setup":
            meas.append(f".meas tran dq_{tag} trig v(d_{tag}) val={mid} {t.d_edge}=1 "
                        f"targ v(q_{tag}) val={mid} {t.d_edge}=1")
        else:
            meas.append(f".meas tran qx_{tag} {'max' if new else 'min'} v(q_{tag}) from=0 to={stop:.9g}n")
    else:
        base = 1 - level_after
        t_c = LEAD + rc / 2                               # the enable leaves the open level, if it must
        t_d = t_c + rc / 2 + GAP + rd / 2
        t_o = t_d + rd / 2 + GAP + rc / 2
        pts = [(0.0, op)] + ([(t_c - rc / 2, op), (t_c + rc / 2, base)] if base != op else [])
        if t.value is None:                               # reference: the pulse never ends
            pts += [(t_o - rc / 2, base), (t_o + rc / 2, 1 - base)]
        else:
            pts += pulse_pwl(base, t_o, t.value, rc)
        e_src = "pwl(" + " ".join(f"{tt:.9g}n {x * vdd:.9g}" for tt, x in pts) + ")"
        d_src = f"pwl({pwl(1 - new, [(t_d, rd)], vdd)})"
        stop = t_o + max(t.value or 0.0, 0.0) + rc + OBSERVE
        meas.append(f".meas tran cq_{tag} trig v(e_{tag}) val={mid} {t.against}=1 td={t_o - rc:.9g}n "
                    f"targ v(q_{tag}) val={mid} {t.d_edge}=1 td={t_o - rc:.9g}n")
    meas.append(f".meas tran qe_{tag} find v(q_{tag}) at={stop:.9g}n")
    nets = {SUPPLIES["power"]: "vdd", SUPPLIES["nwell"]: "vdd", SUPPLIES["ground"]: "0",
            SUPPLIES["pwell"]: "0", latch.data: f"d_{tag}", latch.enable: f"e_{tag}", latch.output: f"q_{tag}"}
    nets = {k.upper(): n for k, n in nets.items()}
    lines = [f"vd_{tag} d_{tag} 0 {d_src}", f"ve_{tag} e_{tag} 0 {e_src}",
             f"x_{tag} {' '.join(nets[p.upper()] for p in ports)} {t.cell}",
             f"cq_{tag} q_{tag} 0 {load:.9g}p", *meas]
    return lines, stop


def constraint_load(cell: str) -> float:
    """pF on Q: the spec's load position of the unit index, times the drive in the cell's name."""
    drive = int(cell.rsplit("_", 1)[1])
    return CH["index_load"][LATCH_CFG["constraint"]["load_index"]] * drive


def deck(trials: list, corner: str, dut) -> str:
    lib, section = models.library(corner)
    vdd = float(S.corner(corner)["vdd"])
    lines = [f"* independent latch constraints at {corner}", f".lib {lib} {section}",
             f".temp {S.corner(corner)['temp']}", f".include {Path(dut.netlist).resolve()}",
             f".option {STEP_OPTIONS}", f"vdd vdd 0 {vdd:.9g}"]
    stop = 0.0
    for k, t in enumerate(trials):
        body, end = copy(t, f"c{k}", vdd, dut.ports, constraint_load(t.cell))
        lines += body
        stop = max(stop, end)
    lines += [f".tran {MAX_STEP}n {stop + MAX_STEP:.9g}n 0 {MAX_STEP}n", ".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- running
RESULT = re.compile(r"^(\w+)\s+=\s+([-+\d.eE]+)\s", re.M)
FATAL = re.compile(r"timestep too small|singular matrix|aborted|source stepping failed|doAnalyses", re.I)


def run(text: str, folder: Path) -> dict:
    """ngspice on one deck: {measure: value}; a measure that found nothing is absent."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = proc.stdout + proc.stderr
    (folder / "deck.log").write_text(log)
    assert proc.returncode == 0 and not FATAL.search(log), f"{folder}/deck.log: ngspice failed"
    return {m.group(1).lower(): float(m.group(2)) for m in RESULT.finditer(proc.stdout + "\n")}


def reference(t: Trial) -> Trial:
    """The copy a setup or pulse trial's delay is held against: D through the latch held open (no
    enable edge, so no clock slew), or the same leading edge with no trailing one."""
    if t.kind == "setup":
        return Trial(t.cell, t.corner, "setup", t.d_edge, "", 0.0, t.data, None)
    return Trial(t.cell, t.corner, "pulse", t.d_edge, t.against, t.clock, pulse_data_slew(), None)


@dataclass
class Runner:
    """Runs trials in decks of COPIES, once each (results are kept), WORKERS decks at a time."""
    folder: Path
    duts: dict                                        # cell name -> Dut
    done: dict = field(default_factory=dict)          # Trial -> {"delay", "excursion", "end"}
    decks: int = 0

    def measure(self, trials) -> None:
        want = list(dict.fromkeys(t for t in trials if t not in self.done))
        want += [r for r in dict.fromkeys(reference(t) for t in want if t.kind != "hold")
                 if r not in self.done and r not in want]
        groups = {}
        for t in want:
            groups.setdefault((t.cell, t.corner), []).append(t)
        jobs = []
        for (cell, corner), ts in groups.items():
            ts.sort(key=lambda t: (t.kind, t.against, t.clock, t.data, t.value is None, t.value or 0, t.d_edge))
            jobs += [(corner, cell, ts[k:k + COPIES]) for k in range(0, len(ts), COPIES)]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(self._run_one, [(n, job) for n, job in enumerate(jobs, self.decks)]))
        self.decks += len(jobs)
        for (_, _, ts), m in zip(jobs, results):
            for k, t in enumerate(ts):
                self.done[t] = {"delay": m.get(f"dq_c{k}", m.get(f"cq_c{k}")), "excursion": m.get(f"qx_c{k}"),
                                "end": m[f"qe_c{k}"]}

    def _run_one(self, job) -> dict:
        n, (corner, cell, ts) = job
        return run(deck(ts, corner, self.duts[cell]), self.folder / f"d{n:04d}")

    def passes(self, t: Trial) -> bool:
        vdd = float(S.corner(t.corner)["vdd"])
        new = 1 if t.d_edge == "rise" else 0
        got = self.done[t]
        if t.kind == "hold":
            held = (1 - new) * vdd
            return (abs(got["end"] - held) <= DEGRADE * vdd and got["excursion"] is not None
                    and abs(got["excursion"] - held) <= DEGRADE * vdd)
        ref = self.done[reference(t)]["delay"]
        assert ref is not None and abs(self.done[reference(t)]["end"] - new * vdd) <= DEGRADE * vdd, \
            f"the reference copy of {t} did not switch"
        return (abs(got["end"] - new * vdd) <= DEGRADE * vdd and got["delay"] is not None
                and got["delay"] <= (1 + DEGRADE) * ref)


# --------------------------------------------------------------------------- the check
def tolerance(value: float, tol: dict) -> float:
    return max(tol["rel"] * abs(value), tol["abs"])


def trials_at(e: Entry, value: float) -> list:
    d_edges = EDGES if e.kind == "pulse" else (e.edge,)
    return [Trial(e.cell, e.corner, e.kind, d, e.against, e.clock, e.data, value) for d in d_edges]


@dataclass(frozen=True)
class Verdict:
    entry: Entry
    tol: float
    above_passes: bool           # v + tol passes (must)
    below_passes: bool           # v - tol passes (must not)

    @property
    def ok(self) -> bool:
        return self.above_passes and not self.below_passes

    def show(self) -> str:
        why = [] if self.above_passes else ["v + tol fails"]
        why += ["v - tol passes"] if self.below_passes else []
        return f"{self.entry.show()} (tol {self.tol * 1e3:.3f} ps): {', '.join(why) or 'confirmed'}"


def verdict(e: Entry, tol: dict, passes_at) -> Verdict:
    """The entry confirmed or not, given `passes_at(value) -> bool` of its problem."""
    d = tolerance(e.value, tol)
    return Verdict(e, d, passes_at(e.value + d), passes_at(e.value - d))


def check(runner: Runner, items: list, tol: dict) -> list:
    """Verdict of every entry: its own value +- tol run through the independent decks."""
    runner.measure([t for e in items for s in (1, -1) for t in trials_at(e, e.value + s * tolerance(e.value, tol))])
    return [verdict(e, tol, lambda v, e=e: all(runner.passes(t) for t in trials_at(e, v))) for e in items]


def duts(folder: Path) -> dict:
    out = {}
    for name in LATCHES:
        cell = C.get(name)
        out[cell.name] = Lb.dut(cell, folder / name)
    return out
