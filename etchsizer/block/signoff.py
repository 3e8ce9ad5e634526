"""Sign-off of the routed block's merged GDS (the flow's 6_final.gds) and of its timing.

  DRC   the kit's KLayout deck on a copy whose pin shapes (datatype 16) are also drawn
        (datatype 20): the flow writes top-level pins on the pin datatype only; then Magic's
        full style. Both through etchsizer.signoff.drc's runners; both must report 0.
  LVS   Magic extraction of the merged GDS (extract(): Magic must hold exactly the cells of
        that file, none from the kit's layout folders, and our cells as we drew them) against the
        routed netlist in SPICE: every instance of the final database, written with its supply
        pins (VDD/VSS), our cells' subcircuits from etchsizer.schematic.netlist and the kit's from its
        .spice library; that netlist must be the flow's 6_final.v plus the supply-only cells
        (fill, tap, decap) it leaves out. Fill and tap cells have no devices: Magic writes no
        subcircuit for them and netgen flattens their empty schematic counterparts; decaps
        compare as devices. The kit's netgen setup as installed; pass only on "Circuits match
        uniquely." (etchsizer.lvs.parse_report).
  SAME  our cells in the merged GDS are the cells we drew (KLayout XOR per layer is empty).
  SPEC  what the flow and the STA used, read back from their outputs and logs (every stage's
        SDC, the SDC the timer held, Liberty files, OpenRCX rules, period, derates), equals
        spec.yaml within its readback_tolerance: sdc_drift(), flow_drift(), sta_drift().
  STA   every spec corner: the corner's kit and our Liberty, the SPEF of the corner's paired RC
        rules (spec.yaml `corners`: tt nom, ss max, ff min, ss_cold max), the flow's final SDC;
        worst setup and hold slack at each (hold at the fast ff too) and the max transition /
        capacitance / fanout checks; the latch checks from OpenSTA's reports (sta_report): setup
        and hold slack at every latch data pin, the time each latch borrowed against the spec's
        max_time_borrow, and the min pulse width of every clock pin (the latches' enables among
        them). A corner is met only with every slack >= 0, no violation, and no latch borrowing
        more than the spec allows.
"""
from __future__ import annotations

import dataclasses
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import spec as S
from ..progress import Progress
from .errors import MARK, BlockError
from .netlist import our_cells_used, powered_verilog, read_verilog, same_as_final, schematic_spice
from .readback import flow_drift, sdc_drift, sta_drift


# --------------------------------------------------------------------------- pins -> drawing
def pin_layer_pairs() -> list:
    """[(pin layer, drawing layer)] for every spec layer X with an X_pin beside it."""
    layers = S.spec()["layers"]
    return [(tuple(layers[n]), tuple(layers[n[:-4]])) for n in layers
            if n.endswith("_pin") and n[:-4] in layers]


def pins_to_drawing(src: Path, dst: Path) -> Path:
    """Copy of the GDS with every pin shape also on its drawing datatype, in every cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    for (pl, pd), (dl, dd) in pin_layer_pairs():
        src_idx = ly.find_layer(pl, pd)
        if src_idx is None:
            continue
        ly.copy_layer(src_idx, ly.layer(dl, dd))
    dst = Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


# --------------------------------------------------------------------------- DRC
def drc(gds: Path, top: str, ours: list, workdir: Path) -> list:
    """[KLayout deck result, Magic full-style result] on the merged GDS (pins drawn)."""
    from ..signoff import drc as D
    drawn = pins_to_drawing(gds, Path(workdir) / f"{top}.pins_drawn.gds")
    return [D.klayout_drc(drawn, top, ours, Path(workdir) / "klayout", "block"),
            D.magic_drc(drawn, top, ours, Path(workdir) / "magic", "block")]


# --------------------------------------------------------------------------- LVS
@dataclass
class BlockLvs:
    ok: bool
    problems: list
    verdicts: list
    layout: Path
    schematic: Path
    seconds_extract: float
    seconds_netgen: float


def extract(gds: Path, top: str, ours: list, workdir: Path) -> tuple:
    """Magic LVS extraction of the merged GDS in `workdir`; Magic must hold exactly the file's
    cells (none from the kit's layout folders) and our cells with the geometry we drew."""
    from ..signoff import magic as M
    out = f"{top}.lvs.spice"
    body = (M.tcl_read(gds) + M.tcl_report(ours) +
            f"load {top}\nselect top cell\nextract do local\nextract all\n"
            f"ext2spice lvs\next2spice -o {out}\n")
    run = M.run(body, workdir, "extract_lvs")
    M.verify_loaded(run, gds, ours)
    path = Path(workdir) / out
    if not path.is_file():
        raise BlockError(f"Magic wrote no netlist for {top} (log {run.log})")
    return path, run.seconds


def lvs(gds: Path, odb: Path, final_v: Path, top: str, ours: list, workdir: Path) -> BlockLvs:
    """LVS of the merged GDS against the final database's netlist, which must be the flow's
    final Verilog plus device-less or supply-only (fill, tap, decap) instances."""
    from ..signoff import lvs as L
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    verilog = powered_verilog(odb, workdir / f"{top}.powered.v")
    schematic = schematic_spice(read_verilog(verilog), workdir / f"{top}.schematic.spice")
    layout, t_extract = extract(gds, top, ours, workdir / "extract")
    verdicts = [L.netgen(layout, schematic, top, S.kit()["netgen_setup"], workdir, "kit")]
    problems = [f"{v.tag}: {p}" for v in verdicts for p in v.problems]
    problems += same_as_final(read_verilog(verilog), read_verilog(final_v))
    return BlockLvs(not problems, problems, verdicts, layout, schematic, t_extract,
                    sum(v.seconds for v in verdicts))


# --------------------------------------------------------------------------- STA per corner
@dataclass
class LatchTiming:
    """The latch checks of one corner, and the clock pulse widths every sequential pin needs."""
    count: int                 # latch data pins in the design
    setup_ws: float            # worst setup slack at a latch data pin (0 while it borrows within its limit)
    hold_ws: float             # worst hold slack at a latch data pin
    borrow: float              # the most time a latch borrowed
    borrow_at: str
    borrow_limit: float        # spec.yaml block.sdc.max_time_borrow
    pulse_ws: float            # worst min pulse width slack of every clock pin with a width to keep
    latch_pulse_ws: float      # the same over the latches' enable pins
    margin: float              # delay every latch's setup check could still take: its slack plus what
                               # it may still borrow (the setup uncertainty on the latches that would fail)
    setup_margin: float        # the same over every setup check of the corner, latches and the rest

    @property
    def met(self) -> bool:
        return (self.setup_ws >= 0 and self.hold_ws >= 0 and self.borrow <= self.borrow_limit
                and self.pulse_ws >= 0 and self.latch_pulse_ws >= 0)


@dataclass
class CornerTiming:
    corner: str
    liberty: list
    rc_rules: Path
    setup_ws: float
    hold_ws: float
    limit_violations: dict            # check -> number of violating pins/nets
    limit_worst: dict                 # check -> (slack, limit) at its worst pin or net
    seconds: float
    log: Path
    latches: LatchTiming

    @property
    def met(self) -> bool:
        # OpenSTA's violation count takes an overshoot under 1e-15 of its SI unit (1 fF) as none,
        # so each check's worst slack must be >= 0 as well
        return (self.setup_ws >= 0 and self.hold_ws >= 0 and not any(self.limit_violations.values())
                and all(slack >= 0 for slack, _ in self.limit_worst.values()) and self.latches.met)


LIMIT_CHECKS = ("max_slew", "max_capacitance", "max_fanout")
NO_PATH = 1e29          # OpenSTA reports 1e30 as the slack of a design without constrained paths


REPORTS = {"setup_ends": "setup_ends.rpt", "hold_ends": "hold_ends.rpt", "latch_setup": "latch_setup.rpt",
           "pulse": "pulse_width.rpt"}


def sta_script(run, libs: list, rules: Path, sdc: Path, workdir: Path) -> str:
    """OpenROAD Tcl: the corner's Liberty, the final database, OpenRCX with the corner's rules, the
    SDC; reports, then the figures behind MARK, and the SDC as the timer holds it (for read-back).
    Every endpoint's setup and hold slack, the latch paths with their time borrowing and the min
    pulse width of every clock pin go to report files (six decimals) that sta() reads back."""
    clock = S.spec()["block"]["sdc"]["clock_port"]
    spef = workdir / f"{run.design}.spef"
    held = workdir / "held.sdc"
    rpt = {k: workdir / v for k, v in REPORTS.items()}
    every = "-group_path_count 1000000 -endpoint_path_count 1 -digits 6"
    marks = "".join(
        f"puts \"{MARK} violations:{c} [sta::{c}_violation_count]\"\n"
        f"puts \"{MARK} worst:{c} [sta::{c}_check_slack] [sta::{c}_check_limit]\"\n" for c in LIMIT_CHECKS)
    return (
        "".join(f"read_liberty {{{p}}}\n" for p in libs) +
        f"read_db {{{run.result('6_final.odb')}}}\n"
        f"read_sdc {{{sdc}}}\n"
        "set_propagated_clock [all_clocks]\n"
        "define_process_corner -ext_model_index 0 X\n"
        f"extract_parasitics -ext_model_file {{{rules}}}\n"
        f"write_spef {{{spef}}}\n"
        f"read_spef {{{spef}}}\n"
        "report_checks -path_delay max -format full_clock_expanded\n"
        "report_checks -path_delay min\n"
        # the limit checks are set up by report_check_types; the figures after it only read them
        "report_check_types -max_slew -max_capacitance -max_fanout -violators\n"
        f"report_checks -path_delay max -format end {every} > {{{rpt['setup_ends']}}}\n"
        f"report_checks -path_delay min -format end {every} > {{{rpt['hold_ends']}}}\n"
        "set latch_d [all_registers -level_sensitive -data_pins]\n"
        f"if {{[llength $latch_d]}} {{ report_checks -path_delay max -to $latch_d -format full {every} "
        f"> {{{rpt['latch_setup']}}} }}\n"
        f"report_check_types -min_pulse_width -max_count 1000000 -digits 6 > {{{rpt['pulse']}}}\n"
        f"foreach pin $latch_d {{ puts \"{MARK} latch_d [get_full_name $pin]\" }}\n"
        f"foreach pin [all_registers -level_sensitive -clock_pins] {{ puts \"{MARK} latch_enable [get_full_name $pin]\" }}\n"
        f"write_sdc {{{held}}}\n"
        f"puts \"{MARK} sdc {held}\"\n"
        f"foreach lib [get_libs *] {{ puts \"{MARK} lib [get_property $lib filename]\" }}\n"
        f"puts \"{MARK} period [get_property [get_clocks {clock}] period]\"\n"
        f"puts \"{MARK} setup [sta::time_sta_ui [sta::worst_slack_cmd max]]\"\n"
        f"puts \"{MARK} hold [sta::time_sta_ui [sta::worst_slack_cmd min]]\"\n" + marks)


def marks(text: str) -> dict:
    """{key: [words after it]} of the MARK lines a script printed (the last line of each key)."""
    out = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] == MARK:
            out[parts[1]] = parts[2:]
    return out


def marked(text: str, key: str) -> list:
    """The first word after MARK of every line with this key (a list the script printed a line each)."""
    return [ln.split()[2] for ln in text.splitlines() if ln.split()[:2] == [MARK, key] and len(ln.split()) > 2]


def sta(run, views, corner_name: str, workdir: Path, sdc: Path | None = None) -> CornerTiming:
    """OpenROAD: final database, the corner's Liberty, OpenRCX with the corner's rules, the final
    SDC (or `sdc`, a test's copy of it); worst setup and hold slack, the limit checks, the latch
    checks and the clock pulse widths."""
    from . import config as B
    workdir = Path(workdir).resolve() / corner_name
    workdir.mkdir(parents=True, exist_ok=True)
    libs = [B.kit_liberty(corner_name), Path(views.libs[corner_name])]
    rules = B.rc_rules(corner_name)
    sdc = Path(sdc or run.result("6_final.sdc")).resolve()
    script = workdir / "sta.tcl"
    script.write_text(sta_script(run, libs, rules, sdc, workdir))
    for report in REPORTS.values():            # a report left from an earlier run is never read
        (workdir / report).unlink(missing_ok=True)
    t0 = time.monotonic()
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script.name], cwd=workdir,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    log = workdir / "sta.log"
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    vals = marks(proc.stdout)
    try:
        setup = float(vals["setup"][0])
        hold = float(vals["hold"][0])
        limits = {c: int(vals[f"violations:{c}"][0]) for c in LIMIT_CHECKS}
        worst = {c: tuple(float(v) for v in vals[f"worst:{c}"][:2]) for c in LIMIT_CHECKS}
    except (KeyError, IndexError, ValueError):
        raise BlockError(f"STA at {corner_name} gave no slack or limit figures (log {log})") from None
    if max(abs(setup), abs(hold)) >= NO_PATH:
        raise BlockError(f"STA at {corner_name} found no constrained path (log {log})")
    latches = latch_timing(run, proc.stdout, workdir, corner_name)
    return CornerTiming(corner_name, libs, rules, setup, hold, limits, worst, seconds, log, latches)


def _report(workdir: Path, key: str, corner: str) -> str:
    path = Path(workdir) / REPORTS[key]
    if not path.is_file():
        raise BlockError(f"STA at {corner} wrote no {path.name} (log {Path(workdir) / 'sta.log'})")
    return path.read_text()


def latch_timing(run, stdout: str, workdir: Path, corner: str) -> LatchTiming:
    """The latch checks and pulse widths from the reports the STA script wrote in `workdir`. The latch
    data pins OpenSTA found must be one per latch of ours in the final netlist, each with a setup path,
    a hold check and a min pulse width on its enable."""
    from .. import cells
    from . import sta_report as R
    d_pins, enables = marked(stdout, "latch_d"), set(marked(stdout, "latch_enable"))
    sequential = {c.name for c in cells.all_cells() if c.sequential}
    want = sum(n for name, n in our_cells_used(run.result("6_final.v")).items() if name in sequential)
    if len(d_pins) != want or not d_pins:
        raise BlockError(f"STA at {corner}: {len(d_pins)} latch data pins, the final netlist has {want} latches "
                         f"(does the Liberty give them a latch group?)")
    paths = {p.pin: p for p in R.latch_paths(_report(workdir, "latch_setup", corner))}
    holds = {r.pin: r for r in R.table(_report(workdir, "hold_ends", corner)) if r.pin in d_pins}
    setups = [r for r in R.table(_report(workdir, "setup_ends", corner)) if r.pin not in d_pins]
    pulses = R.table(_report(workdir, "pulse", corner))
    latch_pulses = [r for r in pulses if r.pin in enables]
    missing = sorted(set(d_pins) - set(paths) | set(d_pins) - set(holds))
    if missing or {r.pin for r in latch_pulses} != enables:
        raise BlockError(f"STA at {corner}: latch checks missing (setup or hold at {missing}; min pulse width at "
                         f"{sorted(enables - {r.pin for r in latch_pulses})})")
    widest = max(paths.values(), key=lambda p: p.borrow)
    return LatchTiming(
        count=len(d_pins), setup_ws=min(p.slack for p in paths.values()),
        hold_ws=min(r.slack for r in holds.values()), borrow=widest.borrow, borrow_at=widest.pin,
        borrow_limit=S.spec()["block"]["sdc"]["max_time_borrow"],
        pulse_ws=min(r.slack for r in pulses), latch_pulse_ws=min(r.slack for r in latch_pulses),
        margin=min(p.margin for p in paths.values()),
        setup_margin=min([p.margin for p in paths.values()] + [r.slack for r in setups]))


# --------------------------------------------------------------------------- our cells as drawn
def cells_as_drawn(merged: Path, ours_gds: Path, names: list) -> dict:
    """{cell: number of layers whose XOR against our GDS is non-empty} for each of our cells."""
    import klayout.db as kdb
    a, b = kdb.Layout(), kdb.Layout()
    a.read(str(merged))
    b.read(str(ours_gds))
    out = {}
    for name in names:
        ca, cb = a.cell(name), b.cell(name)
        if ca is None or cb is None:
            out[name] = -1
            continue
        keys = {(i.layer, i.datatype) for ly in (a, b) for i in ly.layer_infos()}
        diff = 0
        for lay, dt in keys:
            ra = kdb.Region(ca.begin_shapes_rec(a.layer(lay, dt))) if a.find_layer(lay, dt) is not None else kdb.Region()
            rb = kdb.Region(cb.begin_shapes_rec(b.layer(lay, dt))) if b.find_layer(lay, dt) is not None else kdb.Region()
            diff += int(not (ra ^ rb).is_empty())
        out[name] = diff
    return out


# --------------------------------------------------------------------------- driver
@dataclass
class SignoffResult:
    cells_used: dict              # our cell -> instances in 6_final.v
    cells_changed: dict           # our cell -> layers differing from what we drew
    drc: list
    lvs: BlockLvs
    timing: list
    drift: list                   # read-back mismatches against spec.yaml
    seconds: dict

    @property
    def passed(self) -> bool:
        return (all(n > 0 for n in self.cells_used.values())
                and not any(self.cells_changed.values())
                and all(r.clean for r in self.drc) and self.lvs.ok
                and all(t.met for t in self.timing) and not self.drift)

    def as_dict(self) -> dict:
        return {
            "passed": self.passed,
            "cells_used": self.cells_used,
            "cells_changed": self.cells_changed,
            "drc": {r.tool: {"count": r.count, "reasons": r.reasons, "seconds": round(r.seconds, 2),
                             "report": str(r.report)} for r in self.drc},
            "lvs": {"ok": self.lvs.ok, "problems": self.lvs.problems,
                    "reports": [str(v.report) for v in self.lvs.verdicts],
                    "layout": str(self.lvs.layout), "schematic": str(self.lvs.schematic),
                    "seconds_extract": round(self.lvs.seconds_extract, 2),
                    "seconds_netgen": round(self.lvs.seconds_netgen, 2)},
            "timing": {t.corner: {"setup_ws": t.setup_ws, "hold_ws": t.hold_ws,
                                  "limit_violations": t.limit_violations,
                                  "limit_worst": {k: list(v) for k, v in t.limit_worst.items()},
                                  "latches": dataclasses.asdict(t.latches), "met": t.met,
                                  "rc_rules": str(t.rc_rules), "liberty": [str(p) for p in t.liberty],
                                  "log": str(t.log), "seconds": round(t.seconds, 2)} for t in self.timing},
            "drift": self.drift,
            "seconds": {k: round(v, 2) for k, v in self.seconds.items()},
        }


def signoff(run, views, out: Path, sdc: Path | None = None, progress: Progress | None = None) -> SignoffResult:
    """Every sign-off step of the routed block; `sdc` replaces the final SDC in the STA only (a
    test's copy: the read-back of what the STA held then reports it as drift)."""
    out = Path(out)
    progress = progress or Progress("block")
    gds, top = run.result("6_final.gds"), run.design
    used = our_cells_used(run.result("6_final.v"))
    ours = list(used)
    seconds = {}

    def timed(key, what, fn, *args):
        t0 = time.monotonic()
        value = progress.step(what, fn, *args)
        seconds[key] = time.monotonic() - t0
        return value
    changed = timed("same", "sign-off: our cells as drawn", cells_as_drawn, gds, views.gds, ours)
    drc_results = timed("drc", "sign-off: DRC (KLayout deck, Magic)", drc, gds, top, ours, out / "drc")
    lvs_result = timed("lvs", "sign-off: LVS (Magic extraction, netgen)", lvs, gds, run.result("6_final.odb"),
                       run.result("6_final.v"), top, ours, out / "lvs")
    timing = timed("sta", "sign-off: STA, every corner", lambda: [
        progress.step(f"sign-off: STA {c} (RC {S.corner(c)['rc']})", sta, run, views, c, out / "sta", sdc)
        for c in S.spec()["corners"]])
    drift = (sdc_drift(run.result("6_final.sdc").read_text()) + flow_drift(run, views) +
             sta_drift(timing, views))
    return SignoffResult(used, changed, drc_results, lvs_result, timing, drift, seconds)


def summary(run, result: SignoffResult, total: float) -> str:
    lines = [f"block {run.design}: {'PASS' if result.passed else 'FAIL'}",
             "our cells in 6_final.v: " + ", ".join(f"{k} x{v}" for k, v in result.cells_used.items()) +
             "; as drawn: " + ("yes" if not any(result.cells_changed.values()) else str(result.cells_changed))]
    for r in result.drc:
        why = "; ".join(f"{k} x{v}" for k, v in sorted(r.reasons.items()))
        lines.append(f"DRC {r.tool:8s} {r.count} error(s)  {r.seconds:6.1f} s  {why}")
    lv = result.lvs
    lines.append(f"LVS {'Circuits match uniquely' if lv.ok else 'FAIL: ' + '; '.join(lv.problems)}"
                 f"  (extract {lv.seconds_extract:.1f} s, netgen {lv.seconds_netgen:.1f} s)")
    for t in result.timing:
        lim = ", ".join(f"{k} {v}" for k, v in t.limit_violations.items())
        lt = t.latches
        lines.append(f"STA {t.corner} {'met' if t.met else 'FAIL'} ({Path(t.liberty[0]).stem}, "
                     f"RC {t.rc_rules.name}): worst setup slack {t.setup_ws:.3f} ns, worst hold slack "
                     f"{t.hold_ws:.3f} ns; limit violations: {lim}  {t.seconds:.1f} s")
        lines.append(f"    {lt.count} latches: setup {lt.setup_ws:.3f} ns, hold {lt.hold_ws:.3f} ns, most time "
                     f"borrowed {lt.borrow:.3f} ns of {lt.borrow_limit:g} ({lt.borrow_at}); min pulse width slack "
                     f"{lt.pulse_ws:.3f} ns ({lt.latch_pulse_ws:.3f} at the latches); setup margin "
                     f"{lt.setup_margin:.3f} ns")
    lines.append("spec read-back: " + ("SDC, limits, derates, Liberty and RC rules as in spec.yaml"
                                       if not result.drift else "DRIFT: " + "; ".join(result.drift)))
    lines.append("times: flow {:.1f} s [{}]".format(
        run.seconds, ", ".join(f"{k} {v:.1f}" for k, v in run.stages.items())))
    lines.append("       sign-off " + ", ".join(f"{k} {v:.1f} s" for k, v in result.seconds.items()) +
                 f"; total {total:.1f} s")
    return "\n".join(lines)
