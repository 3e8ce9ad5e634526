"""reports/latch.md: our latches beside their kit counterparts, each extracted the same way.

Per cell: sites (as the spine report counts them: our drawing's width, the kit LEF's SIZE, over the
site width) and area, and from the RC-extracted netlist (etchsizer.signoff.devices, both sides counted
alike) the transistor count, their total width and the width gated by the clock pin; then the D and
clock pin capacitance at the report corner (etchsizer.sim.pincap, one ngspice session per cell).

Then the clocked-storage-element bench (etchsizer.sim.cse, where every figure is defined) on the same
RC extraction of each cell at every corner of latch_report.corners: D-Q, Clk-Q, setup and hold, the
pin capacitances the bench's FO4-slope drivers see, and the energy per D transition with the stages'
supplies apart; the halved input stage (etchsizer.cells.faults) against the normal cell at the report
corner, both on their schematic; and a plot of one latch's D-to-clock sweep (reports/latch_sweep.png).

The committed report holds only figures that regenerate to the same text; run times go to
<build>/report/latch_timings.md. `read_table`, `read_bench` and `read_faults` read the committed report
back (the tests compare its figures with independent decks and an independent parse of the netlist).

Called by the `report` step (etchsizer.report.main) after reports/spine.md.
"""
from __future__ import annotations

import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as S
from .cells import faults
from .layout import stick as L
from .markdown import table_rows
from .progress import Progress
from .report import kit_sites
from .signoff import devices, extract
from .sim import cse, pincap
from .views import liberty as lb

REPORT = S.REPO / "reports" / "latch.md"
PLOT = REPORT.parent / "latch_sweep.png"
FF, PS, FJ = 1e3, 1e3, 1e3                 # pF -> fF, ns -> ps, pJ -> fJ
MAX_PARALLEL = 2                           # Magic or ngspice runs at once: the machine is shared
# (column head, figure key, scale from spec units, decimals)
COLUMNS = (("sites", "sites", 1, 0), ("devices", "devices", 1, 0), ("total W um", "total_w", 1, 3),
           ("clock-gate W um", "gate_w", 1, 3),
           ("C_D rise fF", "d_rise", FF, 3), ("C_D fall fF", "d_fall", FF, 3),
           ("C_clk rise fF", "clk_rise", FF, 3), ("C_clk fall fF", "clk_fall", FF, 3),
           ("clk worst with D", "clk_d", 1, 0), ("area um2", "area", 1, 3))
HEAD = "| cell | clock pin | " + " | ".join(c[0] for c in COLUMNS) + " |"
# The bench's tables: one row per cell and corner; figure keys are etchsizer.sim.cse.BenchResult's.
TIMING = (("D-Q rise ps", "dq_rise", PS, 1), ("D-Q fall ps", "dq_fall", PS, 1),
          ("Clk-Q rise ps", "clk_q_rise", PS, 1), ("Clk-Q fall ps", "clk_q_fall", PS, 1),
          ("Clk-Q rise-fall ps", "clk_q_imbalance", PS, 1),
          ("setup rise ps", "setup_rise", PS, 1), ("setup fall ps", "setup_fall", PS, 1),
          ("hold rise ps", "hold_rise", PS, 1), ("hold fall ps", "hold_fall", PS, 1))
BENCH_CAPS = (("C_D rise fF", "d_cap_rise", FF, 3), ("C_D fall fF", "d_cap_fall", FF, 3),
              ("C_clk rise fF", "clk_cap_rise", FF, 3), ("C_clk fall fF", "clk_cap_fall", FF, 3))
ENERGY = tuple((f"{stage} fJ", stage, FJ, 2) for stage in cse.STAGES) + (("stages fJ", "stages", FJ, 2),)
FAULT = (("setup rise ps", "setup_rise", PS, 1), ("setup rise halved ps", "setup_rise halved", PS, 1),
         ("setup rise change ps", "setup_rise change", PS, 1),
         ("setup fall ps", "setup_fall", PS, 1), ("setup fall halved ps", "setup_fall halved", PS, 1),
         ("setup fall change ps", "setup_fall change", PS, 1))
TIMING_HEAD = "| cell | corner | " + " | ".join(c[0] for c in TIMING) + " |"
CAPS_HEAD = "| cell | corner | " + " | ".join(c[0] for c in BENCH_CAPS) + " |"
ENERGY_HEAD = "| cell | corner | D | " + " | ".join(c[0] for c in ENERGY) + " |"
FAULT_HEAD = "| latch | view | corner | " + " | ".join(c[0] for c in FAULT) + " |"


class LatchReportError(S.EtchError, RuntimeError):
    """The report cannot be built as specified (a kit without counterparts, a GDS without boundary)."""


def build_folder() -> Path:
    return S.build_dir() / "report" / "latch"


def corners() -> list:
    """The bench tables' corners; the first is the report corner."""
    return list(S.spec()["latch_report"]["corners"])


def corner() -> str:
    """The report corner: pin capacitance (etchsizer.sim.pincap), the fault table and the sweep plot."""
    return corners()[0]


def pairs() -> list:
    """[(our latch Cell, its kit counterpart's name)]: every sequential cell of the library and the kit
    cell its record names (etchsizer.signoff.extract.kit_counterpart)."""
    from . import cells as C
    from .signoff.extract import kit_counterpart
    S.kit()                      # an unknown kit is named before anything is drawn
    return [(cell, kit_counterpart(cell)) for cell in C.all_cells() if cell.sequential]


# --------------------------------------------------------------------------- one row
@dataclass
class Row:
    cell: str
    latch: object                          # etchsizer.cell.Latch
    figures: dict                          # figure key -> value in spec units (um, um2, pF, count)
    seconds: dict
    dut: lb.Dut | None = None              # the RC extraction the row was measured on
    record: object = None                  # our Cell record (None for a kit cell)


def area(sites: int) -> float:
    """um2: sites x site width x row height."""
    template = S.spec()["template"]
    return sites * template["site"]["width"] * template["row_height"]


def extracted(cell, kit_name: str | None, work: Path) -> tuple:
    """(Rcx, sites) of our cell (kit_name None) or of the kit's cell, extracted the same way; sites as
    the spine report counts them (our drawing's width, the kit LEF's SIZE)."""
    if kit_name:
        return extract.extract_kit_cell(kit_name, work), kit_sites(kit_name)
    sites = L.cell_width(cell) / S.spec()["template"]["site"]["width"]
    return extract.extract_cell(cell, work), round(sites)


def worse_d_state(caps: pincap.PinCaps) -> int:
    """The D level (0 or 1) whose clock-pin charge, mean of rise and fall, is larger. Means equal at
    the report's printed resolution are a tie, and a tie is D = 0: a last-digit difference of the
    simulator must not flip the report's text."""
    _, _, scale, digits = next(c for c in COLUMNS if c[1] == "clk_rise")
    mean = {d: round((caps.cap(f"ck{d}", "rise") + caps.cap(f"ck{d}", "fall")) / 2 * scale, digits) for d in (0, 1)}
    return 1 if mean[1] > mean[0] else 0


def measure_row(cell, kit_name: str | None, work: Path) -> Row:
    """One row: our cell (kit_name None) or its kit counterpart, extracted and measured."""
    t0 = time.perf_counter()
    rcx, sites = extracted(cell, kit_name, work / "rcx")
    t = {"extraction": time.perf_counter() - t0}
    latch = cell.latch
    if pincap.kit_style_latch(rcx.ports) != latch:          # the kit's pins must be ours, alike in sense
        raise LatchReportError(f"{rcx.subckt}: ports {rcx.ports} do not match {cell.name}'s latch {latch}")
    census = devices.census(rcx.path, rcx.subckt, latch.enable)
    caps = pincap.measure(rcx.path, rcx.subckt, rcx.ports, latch, corner(), work / "pincap" / rcx.subckt)
    t["pin capacitance"] = caps.seconds
    worst = worse_d_state(caps)
    figures = {"sites": sites, "devices": census.count, "total_w": census.total_w, "gate_w": census.gate_w,
               "d_rise": caps.cap("d", "rise"), "d_fall": caps.cap("d", "fall"),
               "clk_rise": caps.cap(f"ck{worst}", "rise"), "clk_fall": caps.cap(f"ck{worst}", "fall"),
               "clk_d": worst, "area": area(sites)}
    dut = lb.Dut(Path(rcx.path), rcx.subckt, tuple(rcx.ports), "extracted")
    return Row(rcx.subckt, latch, figures, t, dut, None if kit_name else cell)


# --------------------------------------------------------------------------- the bench
@dataclass
class Benches:
    """The clocked-storage-element bench's results: (cell, corner) -> BenchResult of its extraction;
    our latch -> (normal, halved input stage) on the schematic at the report corner."""
    results: dict = field(default_factory=dict)
    faults: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)           # (cell, what) -> s


def fault_pair(cell, corner_name: str, work: Path, ref: lb.Dut, cache: Path) -> tuple:
    """(normal, halved input stage) of our latch on its schematic, on the faults' sweep
    (etchsizer.cells.faults.fault_sweep)."""
    out = []
    for what, record in (("normal", cell), ("halved", faults.halved_input_stage(cell))):
        dut = lb.dut(record, work / what, "schematic")
        out.append(cse.bench(dut, record.latch, corner_name, work / what / "run", ref=ref, cache=cache,
                             sweep=faults.fault_sweep())[0])
    return tuple(out)


def run_benches(rows: list, out: Path, progress: Progress) -> Benches:
    """Every row's extraction at every corner, then the fault pairs; at most MAX_PARALLEL at once."""
    folder = out / "bench"
    ref = cse.reference(folder / "reference")
    got = Benches()

    def one(job):
        kind, row, k = job
        t0 = time.perf_counter()
        if kind == "bench":
            value = cse.bench(row.dut, row.latch, k, folder / k / row.cell, ref=ref, cache=folder)[0]
            what = f"bench at {k}"
        else:
            value = fault_pair(row.record, k, folder / "faults" / row.cell, ref, folder)
            what = f"halved input stage at {k} (schematic, two benches)"
        got.seconds[(row.cell, what)] = time.perf_counter() - t0
        progress.done(f"{row.cell} {what}", got.seconds[(row.cell, what)])
        return job, value
    jobs = [("bench", row, k) for k in corners() for row in rows] + \
           [("fault", row, corner()) for row in rows if row.record is not None]
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        list(pool.map(lambda k: cse.fo4_slope(k, ref, folder), corners()))
        for (kind, row, k), value in pool.map(one, jobs):
            if kind == "bench":
                got.results[(row.cell, k)] = value
            else:
                got.faults[row.cell] = value
    return got


def build(out: Path | None = None) -> tuple[str, str]:
    """(report text, timings text); the sweep plot is written to <out>/latch_sweep.png."""
    out = Path(out or build_folder())
    progress = Progress("report")
    jobs = [(cell, kit) for cell, kit_name in pairs() for kit in (None, kit_name)]

    def run(job):
        cell, kit = job
        row = measure_row(cell, kit, out / (kit or cell.name))
        progress.done(f"{row.cell} extracted, counted and measured", sum(row.seconds.values()))
        return row
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        rows = list(pool.map(run, jobs))
    benches = run_benches(rows, out, progress)
    plot(sweep_result(rows, benches), out / PLOT.name)
    return render(rows, benches), render_times(rows, benches)


def sweep_result(rows: list, benches: Benches) -> cse.BenchResult:
    """The bench result the plot shows: latch_report.sweep_plot at the report corner."""
    from . import cells as C
    name = C.get(S.spec()["latch_report"]["sweep_plot"]).name
    if (name, corner()) not in benches.results:
        raise LatchReportError(f"latch_report.sweep_plot names {name}, which the report does not bench")
    return benches.results[(name, corner())]


# --------------------------------------------------------------------------- the plot
def plot(result: cse.BenchResult, where: Path) -> Path:
    """D-Q and Clk-Q against the pin offset (closing edge minus D, ps) for both D edges: passed points,
    the offsets where D did not pass shaded, setup and hold marked. Written without a time stamp or
    software tag, so the same figures give the same bytes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(8, 5), dpi=100)
    for edge, colour in (("rise", "C0"), ("fall", "C3")):
        rows = cse.sweep_data(result, edge)
        ok = [(off * PS, dq * PS, ckq * PS) for _, off, dq, ckq, failed in rows if not failed]
        bad = [off * PS for _, off, _, _, failed in rows if failed]
        ax.plot([r[0] for r in ok], [r[1] for r in ok], "o-", color=colour, markersize=3, label=f"D-Q, D {edge}")
        ax.plot([r[0] for r in ok], [r[2] for r in ok], "s--", color=colour, markersize=3, label=f"Clk-Q, D {edge}")
        if bad:
            ax.axvspan(min(bad), max(bad), color=colour, alpha=0.12, label=f"D {edge} not passed")
        setup, hold = getattr(result, f"setup_{edge}") * PS, getattr(result, f"hold_{edge}") * PS
        ax.axvline(setup, color=colour, linestyle=":", label=f"setup {edge} {setup:.1f} ps")
        ax.axvline(-hold, color=colour, linestyle="-.", label=f"hold {edge} {hold:.1f} ps")
    ax.axhline(0, color="grey", linewidth=0.6)
    ax.set_xlabel("D-to-clock offset at the pins, ps (closing edge 50 % minus D 50 %: D earlier is positive)")
    ax.set_ylabel("ps")
    ax.set_title(f"{result.cell} ({result.source}) at {result.corner}, fanout {result.fanout}: the D-to-clock sweep")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    Path(where).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(where, metadata={"Software": None})
    plt.close(fig)
    return Path(where)


# --------------------------------------------------------------------------- the text
def _value(figures: dict, key: str, scale: float, digits: int) -> str:
    text = f"{figures[key] * scale:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text      # no "-0.00"


def _cells(columns, figures: dict) -> str:
    return " | ".join(_value(figures, key, scale, digits) for _, key, scale, digits in columns)


def bench_figures(r: cse.BenchResult) -> dict:
    """The timing and capacitance figures of one result, by key (spec units)."""
    return {key: getattr(r, key) for _, key, _, _ in TIMING + BENCH_CAPS}


def energy_figures(r: cse.BenchResult, transition: str) -> dict:
    return {**r.energy[transition], "stages": r.energy_of(transition)}


def fault_figures(normal: cse.BenchResult, halved: cse.BenchResult) -> dict:
    out = {}
    for edge in ("rise", "fall"):
        key = f"setup_{edge}"
        before, after = getattr(normal, key), getattr(halved, key)
        out.update({key: before, f"{key} halved": after, f"{key} change": after - before})
    return out


def describe() -> list:
    corner_name = corner()
    return [
        "# Latch report", "",
        "Generated by `make report` (`python -m etchsizer report`). Our latches beside their kit counterparts,",
        "every cell RC-extracted by the same Magic script (`etchsizer.signoff.extract`).", "",
        f"- sites: the cell's width over the {S.spec()['template']['site']['width']} um site: our drawing's, "
        "the kit LEF's SIZE; area: sites x site width x row height "
        f"({S.spec()['template']['row_height']} um).",
        "- devices, total W, clock-gate W: read from the extracted netlist, one count per finger; total W",
        "  sums every transistor's width, clock-gate W the widths of those whose gate is on the clock",
        "  pin's net (its RC sub-nodes followed through the extracted resistors).",
        f"- pin capacitance at {corner_name} (`etchsizer.sim.pincap`): the charge an ideal full-swing ramp delivers into the pin over",
        "  the whole window of each edge (every node settled), divided by VDD; rise and fall are reported",
        "  apart. Slew and output load are the Liberty view's pin_cap index position (spec `liberty`).",
        "  C_D: the clock pin held at its active level (the latch transparent, Q switching with its load).",
        "  C_clk: measured with D held at 0 and with D held at 1 in the same ngspice session; the D level",
        "  whose mean of rise and fall is larger (the worst case) is reported, and named in the column",
        "  `clk worst with D` (means equal at the printed resolution count as a tie, reported as D = 0).",
        "",
        f"## Latches at {corner_name}", "",
    ]


def describe_bench() -> list:
    bench, ch = S.spec()["cse_bench"], S.spec()["characterisation"]
    fanout = ", ".join(str(f) for f in bench["fanouts"])
    return [
        "## The clocked-storage-element bench", "",
        "Every figure below is the bench's (`etchsizer.sim.cse`, where each is defined), on the same RC extraction",
        f"of each cell at {', '.join(corners())}: D and the clock pin driven by fixed-size copies of the reference "
        f"inverter (`{bench['reference']}`)",
        f"from ideal ramps of the FO4 slope, each driver carrying FO4 dummies; Q driving {fanout} reference inverters",
        f"that drive {ch['fo4_fanout']} more each; the clock driver, the data driver, the cell and the load on "
        "supplies of their own.",
        f"Times in ps at {ch['delay_threshold'] * 100:.0f} % of VDD.",
        "",
        "- D-Q: the minimum over the D-to-clock sweep (the transparent plateau), by D's edge. Clk-Q: from the",
        "  opening clock edge with D already moved, by Q's edge; rise-fall is their imbalance.",
        f"- setup: the D-to-clock offset at which D-Q is pushed out by {bench['push_out'] * 100:.0f} % over its minimum;",
        "  hold: the least time D must stay after the closing edge for the stored value to survive (negative:",
        "  D may move before the edge). Both by D's edge, conservative by at most the final bracket "
        f"({faults.setup_resolution() * PS:.2f} ps).",
        "- C_D, C_clk (this bench, not `etchsizer.sim.pincap` above): the charge through the pin's sense source over "
        "the",
        "  window of its edge, over VDD, with the FO4-slope driver: C_D while transparent (Q and its load",
        "  switching), C_clk the mean with D held at 0 and at 1, named by the pin's edge.",
        "",
    ]


def render(rows: list, benches: Benches) -> str:
    corner_name = corner()
    lines = describe() + [HEAD, "|---|---|" + "---|" * len(COLUMNS)]
    for row in rows:
        lines.append(f"| {row.cell} | {row.latch.enable} | {_cells(COLUMNS, row.figures)} |")
    lines += [""] + describe_bench()
    lines += ["### Timing", "", TIMING_HEAD, "|---|---|" + "---|" * len(TIMING)]
    for k in corners():
        lines += [f"| {row.cell} | {k} | {_cells(TIMING, bench_figures(benches.results[(row.cell, k)]))} |"
                  for row in rows]
    lines += ["", "### Pin capacitance", "", CAPS_HEAD, "|---|---|" + "---|" * len(BENCH_CAPS)]
    for k in corners():
        lines += [f"| {row.cell} | {k} | {_cells(BENCH_CAPS, bench_figures(benches.results[(row.cell, k)]))} |"
                  for row in rows]
    lines += ["", "### Energy per cycle", "",
              "VDD x the charge each stage's supply delivers over one whole cycle (both clock edges, and D's when "
              "it moves),",
              "by D's old and new value; `stages` is their sum. The drivers' dummy loads are on a supply of their "
              "own, in no stage.", "",
              ENERGY_HEAD, "|---|---|---|" + "---|" * len(ENERGY)]
    for k in corners():
        for row in rows:
            r = benches.results[(row.cell, k)]
            lines += [f"| {row.cell} | {k} | {tr} | {_cells(ENERGY, energy_figures(r, tr))} |" for tr in cse.TRANSITIONS]
    lines += ["", "### The input stage halved", "",
              "Setup of each of our latches with its input stage (the devices gated by D and the clocked device in "
              "series with each)",
              "at half drive, beside the normal cell: both on their schematic, the same bench and sweep "
              f"(from {faults.fault_sweep()['first']} ns; `etchsizer.cells.faults`).",
              "The models have no bin below the minimum widths the stage is drawn at, so each device is two in "
              "series of its own width.", "",
              FAULT_HEAD, "|---|---|---|" + "---|" * len(FAULT)]
    for row in rows:
        if row.cell in benches.faults:
            normal, halved = benches.faults[row.cell]
            lines.append(f"| {row.cell} | schematic | {corner_name} | {_cells(FAULT, fault_figures(normal, halved))} |")
    r = sweep_result(rows, benches)
    lines += ["", "### The D-to-clock sweep", "",
              f"{r.cell} (RC extraction) at {r.corner}: D-Q and Clk-Q (from the closing edge) of the passed points, "
              "the offsets where D did not pass shaded, setup and hold marked.", "",
              f"![D-Q and Clk-Q against the D-to-clock offset]({PLOT.name})"]
    return "\n".join(lines) + "\n"


def render_times(rows: list, benches: Benches) -> str:
    lines = ["# Latch report: time per step (s)", "", "| cell | step | s |", "|---|---|---|"]
    for row in rows:
        lines += [f"| {row.cell} | {step} | {sec:.2f} |" for step, sec in row.seconds.items()]
    lines += [f"| {cell} | {step} | {sec:.2f} |" for (cell, step), sec in benches.seconds.items()]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- reading the report back
def _read(text: str, head: str, columns, keys: int) -> list:
    """[(the row's first `keys` cells, {figure key: value in spec units})] of one table."""
    out = []
    for cells in table_rows(text, head):
        if len(cells) != keys + len(columns):
            raise S.SpecError(f"a row of the table headed {head} has {len(cells)} cells, not {keys + len(columns)}")
        figs = {}
        for (_, key, scale, digits), v in zip(columns, cells[keys:]):
            figs[key] = int(v) if digits == 0 else float(v) / scale
        out.append((tuple(cells[:keys]), figs))
    return out


def read_table(text: str) -> dict:
    """{cell: {"clock pin": name, figure key: value in spec units}}."""
    return {cell: {"clock pin": clock, **figs} for (cell, clock), figs in _read(text, HEAD, COLUMNS, 2)}


def read_bench(text: str) -> dict:
    """{(cell, corner, figure): value in spec units (ns, pF, pJ)} of every bench table: the figure keys of
    etchsizer.sim.cse.BenchResult (dq_rise ... clk_cap_fall, clk_q_imbalance), and `energy <D> <stage>`
    (stage one of cse.STAGES, or `stages`, their sum) with D as `0->1`."""
    out = {}
    for head, columns in ((TIMING_HEAD, TIMING), (CAPS_HEAD, BENCH_CAPS)):
        for (cell, k), figs in _read(text, head, columns, 2):
            out.update({(cell, k, key): v for key, v in figs.items()})
    for (cell, k, tr), figs in _read(text, ENERGY_HEAD, ENERGY, 3):
        out.update({(cell, k, f"energy {tr} {key}"): v for key, v in figs.items()})
    return out


def read_faults(text: str) -> dict:
    """{(latch, corner, figure): ns} of the halved-input-stage table: setup_rise, setup_rise halved, setup_rise
    change, and the same for setup_fall; every figure on the schematic (the table's view column)."""
    out = {}
    for (cell, view, k), figs in _read(text, FAULT_HEAD, FAULT, 3):
        if view != "schematic":
            raise S.SpecError(f"the fault table's {cell} row is on the {view}, not the schematic")
        out.update({(cell, k, key): v for key, v in figs.items()})
    return out


def main(argv=None) -> int:
    out = build_folder()
    text, times = build(out)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    shutil.copyfile(out / PLOT.name, PLOT)
    timings = S.build_dir() / "report" / "latch_timings.md"
    timings.parent.mkdir(parents=True, exist_ok=True)
    timings.write_text(times)
    print(text)
    print(f"{REPORT}\n{PLOT}\n{timings}")
    return 0
