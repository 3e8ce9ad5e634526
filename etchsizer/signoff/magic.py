"""Run Magic batch scripts in a scratch folder with the kit's rc file.

Magic writes .ext/.res.ext files beside what it loaded and its rc file puts the kit's layout
folders on the cell search path, so every script here:
  - runs with the scratch folder as working directory,
  - narrows the search path to that folder (a cell missing from our GDS then fails to load
    instead of being silently taken from the kit),
  - reads layout only from GDS files we wrote, and checks that Magic holds exactly their cells.
Results come back as marker lines `ES> key value...` printed by the script; a Tcl error anywhere
is caught and reported as a MagicError (Magic itself exits 0 whatever happens).
"""
from __future__ import annotations

import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import gdstk

from .. import spec as S

MARK = "ES>"


class MagicError(S.EtchError, RuntimeError):
    """Magic failed, or what it loaded is not what we wrote."""


@dataclass
class MagicRun:
    workdir: Path
    script: Path
    log: Path
    stdout: str
    seconds: float

    def values(self, key: str) -> list[str]:
        """Payloads of every `ES> key ...` line, in order."""
        out = []
        for line in self.stdout.splitlines():
            parts = line.split(None, 2)
            if len(parts) >= 2 and parts[0] == MARK and parts[1] == key:
                out.append(parts[2] if len(parts) == 3 else "")
        return out

    def value(self, key: str) -> str:
        vals = self.values(key)
        if len(vals) != 1:
            raise MagicError(f"{self.script}: expected one '{key}' result, got {len(vals)} (log {self.log})")
        return vals[0]


def run(body: str, workdir: Path, name: str) -> MagicRun:
    """Run Tcl `body` in Magic (no display) inside `workdir`; raise on any Tcl error."""
    workdir = Path(workdir).resolve()      # Magic runs with cwd=workdir: every path absolute
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{name}.tcl"
    script.write_text(
        "path search .\n"
        "if {[catch {\n" + body + "\n} err]} {\n"
        "  puts \"" + MARK + " error [string map {\\n { }} $err]\"\n}\n"
        "puts \"" + MARK + " done\"\nquit -noprompt\n")
    rcfile = S.kit()["magicrc"]
    t0 = time.monotonic()
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                          cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    log = workdir / f"{name}.log"
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    result = MagicRun(workdir, script, log, proc.stdout, seconds)
    errors = result.values("error")
    if errors:
        raise MagicError(f"Magic script {script} failed: {errors[0]} (log {log})")
    if proc.returncode != 0 or not result.values("done"):
        raise MagicError(f"Magic did not finish {script} (exit {proc.returncode}, log {log})")
    return result


# ------------------------------------------------------------------ Tcl fragments
def tcl_read(gds: Path) -> str:
    return f"gds read {{{Path(gds).resolve()}}}\n"


def tcl_report(cells: list[str]) -> str:
    """Print the cells Magic holds and each of `cells`' bounding box in microns (see verify_loaded)."""
    text = f"puts \"{MARK} cells [lsort [cellname list allcells]]\"\nunits microns\n"
    for cell in cells:
        text += f"load {cell}\nselect top cell\nputs \"{MARK} bbox {cell} [box values]\"\n"
    return text + "units internal\n"


def tcl_report_cell(cell: str) -> str:
    """tcl_report for one cell (kept for callers that check a single cell)."""
    return tcl_report([cell])


def gds_facts(gds: Path) -> tuple[set, dict]:
    """Cell names in a GDS file and each cell's bounding box (um, shapes only)."""
    lib = gdstk.read_gds(str(gds))
    boxes = {}
    for c in lib.cells:
        shapes = list(c.get_polygons())
        if shapes:
            xs = [x for p in shapes for x, _ in p.points]
            ys = [y for p in shapes for _, y in p.points]
            boxes[c.name] = (min(xs), min(ys), max(xs), max(ys))
    return {c.name for c in lib.cells}, boxes


def verify_loaded(result: MagicRun, gds: Path, cells: list[str]) -> None:
    """Magic must hold exactly the GDS file's cells, and each checked cell must have our bbox."""
    names, boxes = gds_facts(gds)
    held = set(result.value("cells").split()) - {"(UNNAMED)"}
    if held != names:
        raise MagicError(f"Magic holds cells {sorted(held)} but {gds} defines {sorted(names)}: "
                         "something came from outside our file")
    grid = S.spec()["grid"]
    bbox_lines = {v.split()[0]: v.split()[1:] for v in result.values("bbox")}
    for cell in cells:
        got = [float(v) for v in bbox_lines.get(cell, [])]
        want = boxes.get(cell)
        if want is None or len(got) != 4 or any(abs(a - b) > grid / 2 for a, b in zip(got, want)):
            raise MagicError(f"Magic's {cell} has bbox {got}, but {gds} draws {want}: not our geometry")
