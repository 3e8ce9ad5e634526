"""reports/latch.md: our latches beside their kit counterparts, each extracted the same way.

Per cell: sites (as the spine report counts them: our drawing's width, the kit LEF's SIZE, over the
site width), and from the RC-extracted netlist (etchsizer.signoff.devices, both sides counted alike)
the transistor count, their total width and the width gated by the clock pin; then the D and
clock pin capacitance at the report corner (etchsizer.sim.pincap, one ngspice session per cell).

The committed report holds only figures that regenerate to the same text; run times go to
<build>/report/latch_timings.md. `read_table` reads the committed report back (the tests compare
every figure in it with an independent deck and an independent parse of the netlist).

Called by the `report` step (etchsizer.report.main) after reports/spine.md.
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import spec as S
from .layout import stick as L
from .markdown import table_rows
from .progress import Progress
from .report import kit_sites
from .signoff import devices, extract
from .sim import pincap

REPORT = S.REPO / "reports" / "latch.md"
FF = 1e3                                   # pF -> fF
MAX_PARALLEL = 2                           # Magic or ngspice runs at once: the machine is shared
# (column head, figure key, scale from spec units, decimals)
COLUMNS = (("sites", "sites", 1, 0), ("devices", "devices", 1, 0), ("total W um", "total_w", 1, 3),
           ("clock-gate W um", "gate_w", 1, 3),
           ("C_D rise fF", "d_rise", FF, 3), ("C_D fall fF", "d_fall", FF, 3),
           ("C_clk rise fF", "clk_rise", FF, 3), ("C_clk fall fF", "clk_fall", FF, 3),
           ("clk worst with D", "clk_d", 1, 0))
HEAD = "| cell | clock pin | " + " | ".join(c[0] for c in COLUMNS) + " |"


class LatchReportError(S.EtchError, RuntimeError):
    """The report cannot be built as specified (a kit without counterparts, a GDS without boundary)."""


def build_folder() -> Path:
    return S.build_dir() / "report" / "latch"


def corner() -> str:
    return S.spec()["latch_report"]["corner"]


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
    figures: dict                          # figure key -> value in spec units (um, pF, count)
    seconds: dict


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
               "clk_d": worst}
    return Row(rcx.subckt, latch, figures, t)


def build(out: Path | None = None) -> tuple[str, str]:
    """(report text, timings text)."""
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
    return render(rows), render_times(rows)


# --------------------------------------------------------------------------- the text
def _value(figures: dict, key: str, scale: float, digits: int) -> str:
    return f"{figures[key] * scale:.{digits}f}"


def render(rows: list) -> str:
    corner_name = corner()
    lines = ["# Latch report", "",
             "Generated by `make report` (`python -m etchsizer report`). Our latches beside their kit counterparts,",
             "every cell RC-extracted by the same Magic script (`etchsizer.signoff.extract`).", "",
             f"- sites: the cell's width over the {S.spec()['template']['site']['width']} um site: our drawing's, "
             "the kit LEF's SIZE.",
             "- devices, total W, clock-gate W: read from the extracted netlist, one count per finger; total W",
             "  sums every transistor's width, clock-gate W the widths of those whose gate is on the clock",
             "  pin's net (its RC sub-nodes followed through the extracted resistors).",
             f"- pin capacitance at {corner_name}: the charge an ideal full-swing ramp delivers into the pin over",
             "  the whole window of each edge (every node settled), divided by VDD; rise and fall are reported",
             "  apart. Slew and output load are the Liberty view's pin_cap index position (spec `liberty`).",
             "  C_D: the clock pin held at its active level (the latch transparent, Q switching with its load).",
             "  C_clk: measured with D held at 0 and with D held at 1 in the same ngspice session; the D level",
             "  whose mean of rise and fall is larger (the worst case) is reported, and named in the last column",
             "  (means equal at the printed resolution count as a tie, reported as D = 0).",
             "",
             f"## Latches at {corner_name}", "",
             HEAD, "|---|---|" + "---|" * len(COLUMNS)]
    for row in rows:
        values = " | ".join(_value(row.figures, key, scale, digits) for _, key, scale, digits in COLUMNS)
        lines.append(f"| {row.cell} | {row.latch.enable} | {values} |")
    return "\n".join(lines) + "\n"


def render_times(rows: list) -> str:
    lines = ["# Latch report: time per step (s)", "", "| cell | step | s |", "|---|---|---|"]
    for row in rows:
        lines += [f"| {row.cell} | {step} | {sec:.2f} |" for step, sec in row.seconds.items()]
    return "\n".join(lines) + "\n"


def read_table(text: str) -> dict:
    """{cell: {"clock pin": name, figure key: value in spec units}}."""
    rows = {}
    for cell, clock, *values in table_rows(text, HEAD):
        figs = {"clock pin": clock}
        for (_, key, scale, digits), v in zip(COLUMNS, values):
            figs[key] = int(v) if digits == 0 else float(v) / scale
        rows[cell] = figs
    return rows


def main(argv=None) -> int:
    text, times = build()
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    timings = S.build_dir() / "report" / "latch_timings.md"
    timings.parent.mkdir(parents=True, exist_ok=True)
    timings.write_text(times)
    print(text)
    print(f"{REPORT}\n{timings}")
    return 0
