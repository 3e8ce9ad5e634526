"""Cell DRC in placement context: Magic full style, the kit's KLayout deck and the project rules the
decks lack (etchsizer.signoff.rules): every one must report 0.

Contexts (a GDS each, built with gdstk from our GDS and the kit's GDS):
  taps   the cell between two kit tap cells, abutting left and right;
  array  three abutting rows: one upright, one flipped above it (sharing VPWR) and one flipped
         below it (sharing VGND); each row holds a tap and a kit cell at both ends and our cells
         in the middle, upright and mirrored, abutting each other (rows run in opposite orders,
         so different cells stack).
A lone sky130 cell shows tap faults in Magic's full style, hence the contexts. Magic checks the
context flattened: its hierarchical check keeps each subcell's own lone-cell errors (tap rules)
regardless of the taps placed around it, so only the flat check answers "is this placement clean".

    python -m etchsizer drc build/signoff     # every cell, every context, both tools; exit 1 on a miss
"""
from __future__ import annotations

import functools
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from ..signoff import magic as M
from .. import spec as S

CONTEXTS = ("taps", "array")


class DrcError(S.EtchError, RuntimeError):
    """A DRC count above zero, or a check that could not be run or trusted."""


@dataclass
class DrcResult:
    tool: str            # "magic" or "klayout"
    cell: str            # our cell(s) under test, joined by "+"
    context: str
    count: int
    reasons: dict = field(default_factory=dict)    # rule text -> number of error shapes
    seconds: float = 0.0
    report: Path | None = None

    @property
    def clean(self) -> bool:
        try:
            gate(self.count)
        except DrcError:
            return False
        return True

    def line(self) -> str:
        why = "; ".join(f"{k} x{v}" for k, v in sorted(self.reasons.items()))
        return f"{self.tool:8s} {self.context:6s} {self.cell:28s} {self.count:4d}  {self.seconds:5.2f} s  {why}"


def gate(count: int, what: str = "DRC") -> None:
    """The DRC gate: exactly zero passes; anything else (a count, or no count at all) fails."""
    if not isinstance(count, int) or isinstance(count, bool) or count != 0:
        raise DrcError(f"{what}: {count} error(s); the gate requires 0")


def require_clean(results: list[DrcResult]) -> None:
    """Every result through the gate; the error lists every failing check."""
    bad = []
    for r in results:
        try:
            gate(r.count, f"{r.tool} DRC of {r.cell} in {r.context}")
        except DrcError as err:
            bad.append(f"{err}: {r.line()}")
    if bad:
        raise DrcError("\n".join(bad))


# ------------------------------------------------------------------ contexts
@functools.lru_cache(maxsize=None)
def kit_cells() -> dict:
    """Every cell of the kit's GDS by name (read once)."""
    lib = gdstk.read_gds(str(S.kit()["kit_gds"]))
    return {c.name: c for c in lib.cells}


def _width(cell: gdstk.Cell) -> float:
    """Placement width: the areaid.sc marker spans the whole cell in kit cells and ours."""
    lay, dt = S.layer("areaid_sc")
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    if not boxes:
        raise DrcError(f"{cell.name} has no areaid.sc marker to place it by")
    return S.snap(max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes))


def _place(top: gdstk.Cell, cell: gdstk.Cell, x: float, y: float, mirror_x: bool, flip_y: bool) -> float:
    """Place `cell` with its lower-left site corner at (x, y) of the row; return the next x."""
    w = _width(cell)
    h = S.spec()["template"]["row_height"]
    ox = x + w if mirror_x else x
    oy = y + h if flip_y else y
    # GDS: reflect about x first, then rotate; mirror in x = reflect + 180 deg rotation
    if mirror_x and flip_y:
        ref = gdstk.Reference(cell, (ox, oy), rotation=math.pi)
    elif mirror_x:
        ref = gdstk.Reference(cell, (ox, oy), rotation=math.pi, x_reflection=True)
    elif flip_y:
        ref = gdstk.Reference(cell, (ox, oy), x_reflection=True)
    else:
        ref = gdstk.Reference(cell, (ox, oy))
    top.add(ref)
    return S.snap(x + w)


def _row(top, y: float, entries: list, flip_y: bool) -> None:
    x = 0.0
    for cell, mirror_x in entries:
        x = _place(top, cell, x, y, mirror_x, flip_y)


def _our_cells(gds_paths: dict) -> dict:
    out = {}
    for name, path in gds_paths.items():
        cells = {c.name: c for c in gdstk.read_gds(str(path)).cells}
        if name not in cells:
            raise DrcError(f"{path} has no cell {name}")
        if len(cells) != 1:
            raise DrcError(f"{path} holds {sorted(cells)}; a cell GDS must hold one flat cell")
        out[name] = cells[name]
    return out


def build_context(kind: str, gds_paths: dict, out: Path, top_name: str) -> Path:
    """Write the context GDS `kind` around our cells {name: gds path}; return its path."""
    kit = S.kit()
    kitlib = kit_cells()
    tap = kitlib[kit["tap_cell"]]
    left, right = kitlib[kit["fo4_kit_cells"][0]], kitlib[kit["fo4_kit_cells"][-1]]
    ours = list(_our_cells(gds_paths).values())
    clash = {c.name for c in ours} & set(kitlib)
    if clash:
        raise DrcError(f"our cells {sorted(clash)} carry kit cell names")
    h = S.spec()["template"]["row_height"]
    top = gdstk.Cell(top_name)
    if kind == "taps":
        _row(top, 0.0, [(tap, False), *((c, False) for c in ours), (tap, False)], flip_y=False)
    elif kind == "array":
        row = [(tap, False), (left, False), *((c, False) for c in ours), *((c, True) for c in ours),
               (right, False), (tap, False)]
        _row(top, 0.0, row, flip_y=False)
        _row(top, h, row[::-1], flip_y=True)        # shares VPWR
        _row(top, -h, row[::-1], flip_y=True)       # shares VGND
    else:
        raise DrcError(f"unknown context '{kind}'; known: {CONTEXTS}")
    lib = gdstk.Library(name=top_name, unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


# ------------------------------------------------------------------ Magic
def magic_drc(gds: Path, top: str, ours: list[str], workdir: Path, context: str) -> DrcResult:
    """Magic drc(full) on the flattened context; our cells are first checked to be our geometry."""
    flat = f"{top}_flat"
    body = (M.tcl_read(gds) + M.tcl_report(ours) +
            f"load {top}\nflatten {flat}\nload {flat}\nselect top cell\n"
            "drc style drc(full)\ndrc check\ndrc catchup\n"
            f"puts \"{M.MARK} count [drc listall count total]\"\n"
            f"foreach {{why boxes}} [drc listall why] {{ puts \"{M.MARK} why [llength $boxes] $why\" }}\n")
    run = M.run(body, workdir, "drc")
    M.verify_loaded(run, gds, ours)
    count_text = run.value("count").strip()
    if not count_text.lstrip("-").isdigit():
        raise DrcError(f"Magic gave no DRC count for {top} (log {run.log})")
    reasons = {}
    for line in run.values("why"):
        n, why = line.split(None, 1)
        reasons[why] = reasons.get(why, 0) + int(n)
    count = int(count_text)
    if (count == 0) != (not reasons):
        raise DrcError(f"Magic's count ({count}) and its error list ({reasons}) disagree for {top}")
    return DrcResult("magic", "+".join(ours), context, count, reasons, run.seconds, run.log)


# ------------------------------------------------------------------ KLayout
def klayout_drc(gds: Path, top: str, ours: list[str], workdir: Path, context: str) -> DrcResult:
    """The kit's KLayout deck with every rule group the spec names switched on; count report items."""
    import klayout.rdb as rdb
    kit = S.kit()
    workdir = Path(workdir).resolve()       # the deck runs with cwd=workdir
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "klayout.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(kit["klayout_drc"]), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", f"thr={S.spec()['signoff']['klayout_threads']}"]
    for flag in kit["klayout_drc_flags"]:
        cmd += ["-rd", f"{flag}=1"]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    log = workdir / "klayout.log"
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if proc.returncode != 0 or not report.is_file():
        raise DrcError(f"KLayout deck failed on {gds} (exit {proc.returncode}, log {log})")
    db = rdb.ReportDatabase("")
    db.load(str(report))
    if db.top_cell_name != top:
        raise DrcError(f"KLayout report {report} is for {db.top_cell_name}, not {top}")
    reasons = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        reasons[name] = reasons.get(name, 0) + 1
    return DrcResult("klayout", "+".join(ours), context, db.num_items(), reasons, seconds, report)


# ------------------------------------------------------------------ driver
from .rules import rules_drc  # noqa: E402  (the project rules need DrcResult from above)

TOOLS = {"magic": magic_drc, "klayout": klayout_drc, "rules": rules_drc}
KIT_TOOLS = ("magic", "klayout")       # the kit's decks; "rules": the project's rules they lack (signoff.rules)


def check(gds_paths: dict, workdir: Path, contexts=CONTEXTS, tools=tuple(TOOLS), label: str | None = None,
          jobs: int | None = None) -> list[DrcResult]:
    """Every context around our cells {name: gds} through every tool; results in a fixed order."""
    workdir = Path(workdir)
    label = label or "+".join(gds_paths)
    runs = []
    for kind in contexts:
        top = f"es_ctx_{kind}"
        gds = build_context(kind, gds_paths, workdir / kind / f"{top}.gds", top)
        runs += [(tool, gds, top, kind) for tool in tools]
    jobs = jobs or S.spec()["signoff"]["jobs"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(TOOLS[tool], gds, top, list(gds_paths), workdir / kind / tool, kind)
                   for tool, gds, top, kind in runs]
        results = [f.result() for f in futures]
    for r in results:
        r.cell = label
    return results


def cell_gds(cell, out_dir: Path) -> Path:
    from ..layout import stick as layout
    return layout.write_gds(cell, Path(out_dir) / f"{cell.name}.gds")


def signoff(cells, out: Path) -> list[DrcResult]:
    """Each cell alone in every context, then all cells together in one array."""
    out = Path(out) / "drc"
    paths = {c.name: cell_gds(c, out / "gds") for c in cells}
    results = []
    for name, path in paths.items():
        results += check({name: path}, out / name)
    if len(paths) > 1:
        results += check(paths, out / "library", contexts=("array",), label="library")
    return results


def main(argv=None) -> int:
    from .. import cells as C
    argv = sys.argv[1:] if argv is None else argv
    results = signoff(C.all_cells(), S.out_dir(argv, "signoff"))
    print(f"{'tool':8s} {'ctx':6s} {'cell':28s} {'errs':>4s}  {'time':>7s}")
    for r in results:
        print(r.line())
    try:
        require_clean(results)
    except DrcError as err:
        print(f"etchsizer.signoff.drc: FAIL\n{err}", file=sys.stderr)
        return 1
    print(f"etchsizer.signoff.drc: all {len(results)} checks report 0")
    return 0
