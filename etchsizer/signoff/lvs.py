"""Cell LVS: Magic extraction of our GDS against the Hdl21 schematic, compared by netgen.

netgen exits 0 whatever happens, so the verdict is read from its report: a pass needs
"Circuits match uniquely." as the final result, no property errors, no pin mismatch, the layout's
ports equal to the cell's ports, and the schematic's `.subckt` line listing the cell's ports in the
cell's own order. netgen pairs pins by name, so two ports swapped in the subcircuit line pass it;
yet that order is the cell's interface (every netlist that instantiates the cell by position
depends on it), so the order is compared here. Two netgen runs, both must pass:
  kit      the kit's setup file as installed (parallel fingers merge, widths add; W and L
           within the kit's tolerance);
  fingers  the kit's setup file, then widths made critical for parallel merging, so fingers
           only merge with fingers of their own width: the finger width (W within the kit's
           tolerance) and the finger count (M, exact) are compared too. Without it one 2.2 um
           device in the schematic would pass against four 0.55 um fingers in the layout.

    python -m etchsizer lvs build/signoff      # every cell; exit 1 on a miss
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ..signoff import magic as M
from ..schematic import spicefile
from .. import spec as S

FAIL_PHRASES = (
    "Property errors were found",
    "property errors",
    "port errors",
    "failed pin matching",
    "no matching pin",
    "(no pin, node is",
    "altered to match",
    "do not match",
    "Netlists do not match",
    "Top level cell failed",
)
MATCH = "Circuits match uniquely."


class LvsError(S.EtchError, RuntimeError):
    """LVS could not be run, or its verdict is not a unique match."""


@dataclass
class NetgenVerdict:
    tag: str
    report: Path
    ok: bool
    problems: list = field(default_factory=list)
    seconds: float = 0.0


@dataclass
class LvsResult:
    cell: str
    ok: bool
    problems: list
    layout_ports: list
    layout_models: dict          # model -> number of extracted devices (fingers)
    verdicts: list
    seconds_extract: float
    seconds_netgen: float
    layout_spice: Path
    schematic: Path

    def line(self) -> str:
        verdict = "match" if self.ok else "FAIL: " + "; ".join(self.problems)
        models = ", ".join(f"{m} x{n}" for m, n in sorted(self.layout_models.items()))
        return (f"{self.cell:28s} {verdict:8s} extract {self.seconds_extract:4.2f} s  "
                f"netgen {self.seconds_netgen:4.2f} s  [{models}]")


# ------------------------------------------------------------------ report parsing
def parse_report(text: str) -> list:
    """Problems in a netgen report; an empty list means a unique match without property or pin errors."""
    problems = [p for p in FAIL_PHRASES if p in text]
    finals = [m.end() for m in re.finditer(r"Final result:", text)]
    if not finals:
        return problems + ["no final result"]
    tail = text[finals[-1]:].strip().splitlines()
    verdict = tail[0].strip() if tail else ""
    if verdict != MATCH:
        problems.append(f"final result '{verdict}'")
    return problems


def kit_tolerances(setup: Path | None = None) -> dict:
    """{device model: {property: relative tolerance}} as the kit's netgen setup file states them."""
    setup = Path(setup or S.kit()["netgen_setup"])
    out, devices = {}, []
    for line in setup.read_text().splitlines():
        line = line.strip()
        if line.startswith("set devices {}"):
            devices = []
        elif line.startswith("lappend devices"):
            devices += line.split()[2:]
        elif "tolerance" in line and "-circuit1" in line:
            pairs = dict((k, float(v)) for k, v in re.findall(r"\{(\w+)\s+([0-9.eE+-]+)\}", line))
            for dev in devices:
                out[dev] = pairs
    return out


# ------------------------------------------------------------------ extraction
def subckt_ports(spice: Path, name: str) -> list:
    """Port list of `.subckt name` in a SPICE file."""
    try:
        return spicefile.subckt_ports(spice, name)
    except spicefile.SpiceFileError as err:
        raise LvsError(str(err)) from None


def device_models(spice: Path) -> Counter:
    """Extracted devices per model (Magic writes each finger as an X line: X<n> d g s b model ...)."""
    counts = Counter()
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) >= 6 and "=" not in words[5]:
            counts[words[5]] += 1
    return counts


def extract_lvs(gds: Path, cell: str, workdir: Path) -> tuple:
    """Magic extraction for LVS in `workdir`; returns (netlist path, seconds)."""
    out = f"{cell}.lvs.spice"
    body = (M.tcl_read(gds) + M.tcl_report([cell]) +
            f"load {cell}\nselect top cell\nextract do local\nextract all\n"
            f"ext2spice lvs\next2spice -o {out}\n")
    run = M.run(body, workdir, "extract_lvs")
    M.verify_loaded(run, gds, [cell])
    path = Path(workdir) / out
    if not path.is_file():
        raise LvsError(f"Magic wrote no netlist for {cell} (log {run.log})")
    return path, run.seconds


# ------------------------------------------------------------------ netgen
def finger_setup(workdir: Path) -> Path:
    """Kit setup, then parallel merging only among fingers of equal width (W and M compared)."""
    from ..sim.models import devices
    path = Path(workdir) / "setup_fingers.tcl"
    path.write_text(
        f"source {{{S.kit()['netgen_setup']}}}\n"
        f"foreach dev {{{' '.join(devices())}}} {{\n"
        "  foreach c {1 2} {\n"
        "    if {[lsearch [set cells$c] $dev] >= 0} {\n"
        "      property \"-circuit$c $dev\" parallel {w critical}\n"
        "    }\n  }\n}\n")
    return path


def netgen(layout: Path, schematic: Path, cell: str, setup: Path, workdir: Path, tag: str) -> NetgenVerdict:
    workdir = Path(workdir).resolve()      # netgen runs with cwd=workdir: every path absolute
    report = workdir / f"netgen_{tag}.out"
    report.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {cell}", f"{Path(schematic).resolve()} {cell}",
           str(Path(setup).resolve()), str(report.resolve())]
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - t0
    (Path(workdir) / f"netgen_{tag}.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if not report.is_file():
        raise LvsError(f"netgen wrote no report for {cell} ({tag}); see {workdir}/netgen_{tag}.log")
    problems = parse_report(report.read_text())
    return NetgenVerdict(tag, report, not problems, problems, seconds)


# ------------------------------------------------------------------ driver
def schematic_models(cell) -> set:
    from ..cell import model_name
    return {model_name(d.kind, d.w, cell.pfet) for d in cell.devices}


def port_order_problems(schematic: Path, cell) -> list:
    """The schematic's `.subckt` ports against the cell's, position by position (the layout's
    extracted order is Magic's, so the layout is compared by name only)."""
    ports, expected = subckt_ports(schematic, cell.name), list(cell.ports)
    if ports == expected:
        return []
    moved = [f"{i + 1}: {p} for {e}" for i, (p, e) in enumerate(zip(ports, expected)) if p != e]
    return [f"schematic .subckt {cell.name} ports {' '.join(ports)} are not in the cell's order "
            f"{' '.join(expected)}" + (f" (position {', '.join(moved)})" if moved else "")]


def lvs(cell, gds: Path, workdir: Path, schematic: Path | None = None, layout: Path | None = None) -> LvsResult:
    """LVS of `gds` (holding cell.name) against the cell's schematic (or a given one).

    `layout` reuses an already extracted netlist (schematic variants against one extraction).
    """
    from ..schematic import netlist
    cell.validate()          # also when a schematic file is given: the cell names the devices checked
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    schematic = Path(schematic) if schematic else netlist.write(cell, workdir / f"{cell.name}.schematic.spice")
    subckt_ports(schematic, cell.name)       # a schematic without the cell is an error, never a mismatch
    if layout is None:
        layout, t_extract = extract_lvs(gds, cell.name, workdir)
    else:
        t_extract = 0.0
    verdicts = [netgen(layout, schematic, cell.name, S.kit()["netgen_setup"], workdir, "kit"),
                netgen(layout, schematic, cell.name, finger_setup(workdir), workdir, "fingers")]
    problems = [f"{v.tag}: {p}" for v in verdicts for p in v.problems]
    ports = subckt_ports(layout, cell.name)
    if sorted(ports) != sorted(cell.ports):
        problems.append(f"layout ports {ports} are not the cell's ports {list(cell.ports)}")
    problems += port_order_problems(schematic, cell)
    models = device_models(layout)
    if set(models) != schematic_models(cell):
        problems.append(f"layout models {sorted(models)} are not the schematic's {sorted(schematic_models(cell))}")
    return LvsResult(cell.name, not problems, problems, ports, dict(models), verdicts, t_extract,
                     sum(v.seconds for v in verdicts), layout, schematic)


def require_match(result: LvsResult) -> None:
    if not result.ok:
        raise LvsError(f"LVS of {result.cell} failed: " + "; ".join(result.problems))


def signoff(cells, out: Path) -> list:
    from ..layout import stick as layout
    out = Path(out) / "lvs"
    results = []
    for cell in cells:
        gds = layout.write_gds(cell, out / cell.name / f"{cell.name}.gds")
        results.append(lvs(cell, gds, out / cell.name))
    return results


def main(argv=None) -> int:
    from .. import cells as C
    argv = sys.argv[1:] if argv is None else argv
    results = signoff(C.all_cells(), S.out_dir(argv, "signoff"))
    for r in results:
        print(r.line())
    bad = [r for r in results if not r.ok]
    if bad:
        print(f"etchsizer.signoff.lvs: FAIL for {', '.join(r.cell for r in bad)}", file=sys.stderr)
        return 1
    print(f"etchsizer.signoff.lvs: all {len(results)} cells match uniquely (kit setup and finger-exact setup)")
    return 0
