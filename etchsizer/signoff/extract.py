"""RC extraction for simulation (Magic extract + extresist + ext2spice), ours and the kit's alike.

Every netlist is written as <out>/rcx/<cell>.rcx.spice with Magic's scratch files in
<out>/rcx/<cell>/. A kit cell is first copied out of the kit's GDS into a scratch GDS, so
nothing is ever extracted inside $PDK_ROOT and both sides of the same-bench comparison go
through the same script. The port order is read back from the netlist's .subckt line (Magic
orders ports its own way, not as the schematic does).

    python -m etchsizer extract build/signoff    # our cells and their kit counterparts + DC check
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import gdstk

from ..signoff import magic as M
from ..schematic import spicefile
from ..cell import logic_value
from .. import spec as S


class ExtractError(S.EtchError, RuntimeError):
    """Extraction failed, or its netlist does not simulate as the cell's logic says."""


class Rcx(NamedTuple):
    path: Path
    subckt: str
    ports: list


def read_rcx(path: Path, name: str | None = None) -> Rcx:
    """(path, subckt name, ports) from the first (or the named) .subckt line of a netlist."""
    try:
        subckt, ports = spicefile.subckt_header(path, name)
    except spicefile.SpiceFileError as err:
        raise ExtractError(str(err)) from None
    return Rcx(Path(path), subckt, ports)


def magic_script(gds: Path, cell: str, out: Path) -> str:
    tol = S.spec()["signoff"]["extresist_tolerance"]
    return (M.tcl_read(gds) + M.tcl_report([cell]) +
            f"load {cell}\nselect top cell\n"
            "extract do local\nextract all\n"
            f"extresist tolerance {tol}\nextresist all\n"
            "ext2spice format ngspice\next2spice subcircuit top on\n"
            "ext2spice cthresh 0\next2spice rthresh 0\next2spice extresist on\n"
            f"ext2spice -o {{{Path(out).resolve()}}}\n")


def extract_gds(gds: Path, cell: str, out_dir: Path) -> Rcx:
    """RC-extract `cell` from `gds` into <out_dir>/rcx/<cell>.rcx.spice."""
    rcx_dir = Path(out_dir) / "rcx"
    out = rcx_dir / f"{cell}.rcx.spice"
    out.unlink(missing_ok=True)
    run = M.run(magic_script(gds, cell, out), rcx_dir / cell, "extract_rc")
    M.verify_loaded(run, gds, [cell])
    if not out.is_file():
        raise ExtractError(f"Magic wrote no netlist for {cell} (log {run.log})")
    text = canonical(out.read_text())
    out.write_text(text)
    parasitics = {kind: len(re.findall(rf"^{kind}\d+ ", text, re.M)) for kind in "RC"}
    if not all(parasitics.values()):
        raise ExtractError(f"{out} holds {parasitics} parasitic elements: extresist/ext2spice did not run as set")
    return read_rcx(out, cell)


def canonical(text: str) -> str:
    """Magic numbers and orders parasitic R and C lines differently from run to run (measured:
    same elements, other order), which moves simulated figures by up to 0.6 %. Sort them and
    renumber, so that the same layout always gives the same netlist."""
    lines = text.splitlines()
    parasitic = re.compile(r"^([RC])\d+\s+(.*)$")
    out, found = [], {"R": [], "C": []}
    for line in lines:
        m = parasitic.match(line)
        if m:
            found[m.group(1)].append(m.group(2))
            continue
        if line.strip().lower().startswith(".ends") and any(found.values()):
            for kind in ("R", "C"):
                out += [f"{kind}{i} {body}" for i, body in enumerate(sorted(found[kind]))]
                found[kind] = []
        out.append(line)
    if any(found.values()):
        raise ExtractError("parasitic elements after the last .ends")
    return "\n".join(out) + "\n"


def extract_cell(cell, out_dir: Path) -> Rcx:
    """Our cell: draw its GDS into the scratch folder, then extract."""
    from ..layout import stick as layout
    gds = layout.write_gds(cell, Path(out_dir) / "rcx" / cell.name / f"{cell.name}.gds")
    return extract_gds(gds, cell.name, out_dir)


def kit_counterpart(cell) -> str:
    """The kit cell with the same function and drive (sky130_fd_sc_hd__inv_1 for es_sc_hd__inv_1,
    sky130_fd_sc_hd__dlxtp_1 for es_sc_hd__lat_p_1)."""
    return f"{S.kit()['kit_lib']}__{cell.kit_like}"


def kit_cell_gds(name: str, path: Path) -> Path:
    """Copy one kit cell (with anything it references) out of the kit's GDS into `path`."""
    from ..signoff.drc import kit_cells
    cells = kit_cells()
    if name not in cells:
        raise ExtractError(f"the kit's GDS has no cell {name}")
    lib = gdstk.Library(name="kit_copy", unit=1e-6, precision=1e-9)
    lib.add(cells[name], *cells[name].dependencies(True))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path


def extract_kit_cell(name: str, out_dir: Path) -> Rcx:
    gds = kit_cell_gds(name, Path(out_dir) / "rcx" / name / f"{name}.gds")
    return extract_gds(gds, name, out_dir)


# ------------------------------------------------------------------ DC operating-point check
def level_ok(volts: float, bit: int, vdd: float) -> bool:
    """An output level passes when within the spec's margin (fraction of the supply) of its rail."""
    margin = S.spec()["signoff"]["dc_level_margin"] * vdd
    return abs(volts - (vdd if bit else 0.0)) <= margin


@dataclass
class DcCheck:
    subckt: str
    inputs: dict
    output: str
    expected: int
    volts: float
    ok: bool


def dc_vectors(cell) -> list:
    """[(inputs, {output: level})] of the DC check: a gate with all inputs low, then all high; a latch
    held transparent with its data low, then high (its output follows)."""
    if cell.sequential:
        lt = cell.latch
        return [({lt.data: v, lt.enable: lt.active}, {lt.output: v}) for v in (0, 1)]
    out = []
    for level in (0, 1):
        ins = {p: level for p in cell.inputs}
        out.append((ins, {o: logic_value(expr, ins) for o, expr in cell.logic.items()}))
    return out


def dc_op_check(items: list, workdir: Path, corner_name: str = "tt") -> list:
    """One ngspice run: every (Rcx, cell record) at each of its DC vectors; outputs must sit at their rails.

    The kit's own combined library is used (as installed), one thread.
    """
    from ..sim.models import full_library
    corner = S.corner(corner_name)
    lib, section = full_library(corner_name)
    sup = S.spec()["library"]["supplies"]
    vdd = corner["vdd"]
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    lines = [f"* DC operating point of extracted netlists ({corner_name})", f".lib {lib} {section}"]
    lines += [f".include {Path(r.path).resolve()}" for r, _ in items]
    lines += [f".temp {corner['temp']}", f"vdd vdd 0 {vdd}"]
    checks, probes = [], []
    for i, (rcx, cell) in enumerate(items):
        for k, (ins, outs) in enumerate(dc_vectors(cell)):
            nodes = {sup["power"]: "vdd", sup["nwell"]: "vdd", sup["ground"]: "0", sup["pwell"]: "0"}
            nodes.update({p: ("vdd" if ins[p] else "0") for p in cell.inputs})
            nodes.update({p: f"o{i}_{k}_{p.lower()}" for p in cell.outputs})
            missing = set(rcx.ports) - set(nodes)
            if missing:
                raise ExtractError(f"{rcx.subckt}: ports {sorted(missing)} are neither supplies nor the cell's pins")
            lines.append(f"x{i}_{k} " + " ".join(nodes[p] for p in rcx.ports) + f" {rcx.subckt}")
            for out, bit in outs.items():
                checks.append((rcx.subckt, ins, out, bit, nodes[out]))
                probes.append(nodes[out])
    lines += [".control", "op"] + [f"print v({n})" for n in probes] + [".endc", ".end"]
    deck = workdir / "dc_op.sp"
    deck.write_text("\n".join(lines) + "\n")
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                          env=env, stdin=subprocess.DEVNULL)
    (workdir / "dc_op.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    got = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\((\S+)\)\s*=\s*(\S+)", proc.stdout, re.M)}
    results = []
    for subckt, ins, out, bit, node in checks:
        if node not in got:
            raise ExtractError(f"ngspice gave no v({node}) for {subckt} (log {workdir / 'dc_op.log'})")
        results.append(DcCheck(subckt, ins, out, bit, got[node], level_ok(got[node], bit, vdd)))
    return results


# ------------------------------------------------------------------ driver
def signoff(cells, out: Path) -> tuple:
    """Extract our cells and their kit counterparts; DC-check all in one run. Returns (rows, dc checks)."""
    rows, items = [], []
    for cell in cells:
        for who, fn, arg in (("ours", extract_cell, cell), ("kit", extract_kit_cell, kit_counterpart(cell))):
            t0 = time.monotonic()
            rcx = fn(arg, out)
            rows.append((who, rcx, time.monotonic() - t0))
            items.append((rcx, cell))
    t0 = time.monotonic()
    checks = dc_op_check(items, Path(out) / "rcx" / "dc_op")
    rows.append(("dc-op", None, time.monotonic() - t0))
    return rows, checks


def main(argv=None) -> int:
    from .. import cells as C
    argv = sys.argv[1:] if argv is None else argv
    rows, checks = signoff(C.all_cells(), S.out_dir(argv, "signoff"))
    for who, rcx, sec in rows:
        if rcx:
            print(f"{who:5s} {rcx.subckt:28s} {sec:5.2f} s  {rcx.path}  ports {' '.join(rcx.ports)}")
        else:
            print(f"{who:5s} {'(all cells, one ngspice run)':28s} {sec:5.2f} s")
    for c in checks:
        print(f"  {c.subckt:28s} {c.inputs} -> {c.output} = {c.volts:.4f} V (want {c.expected}) "
              f"{'ok' if c.ok else 'FAIL'}")
    if not all(c.ok for c in checks):
        print("etchsizer.signoff.extract: FAIL: an extracted netlist does not hold its logic levels", file=sys.stderr)
        return 1
    return 0
