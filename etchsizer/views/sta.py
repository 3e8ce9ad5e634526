"""OpenSTA reads each Liberty view and times a path through every cell of the library.

The path is a gate-level chain, input port -> each combinational cell in catalogue order -> output port,
with the spec's input transition and output load (`views.sta`), both off the table index so
the timer must interpolate. `expected` walks the same chain with the Liberty tables over the
index each table states in the file (each drive has its own: bilinear interpolation, the
receiving pin's edge capacitance as load) and the arrival OpenSTA reports must agree with it
to within its printed digits.

    python -m etchsizer sta            # report every corner
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from .. import cells as C
from ..views import liberty as Lb
from .. import spec as S

BUILD = S.build_dir() / "views" / "sta"
DIGITS = 6


class StaError(S.EtchError, RuntimeError):
    """OpenSTA failed, or did not report the path."""


def _cfg() -> dict:
    return S.spec()["views"]["sta"]


def chain_netlist(cells) -> str:
    """module es_sta_chain (in, out): in -> cells[0] -> cells[1] -> ... -> out."""
    lines = ["module es_sta_chain (in, out);", "    input in;", "    output out;"]
    nets = ["in", *(f"n{k}" for k in range(1, len(cells))), "out"]
    if len(cells) > 1:
        lines.append(f"    wire {', '.join(nets[1:-1])};")
    for k, cell in enumerate(cells):
        a = Lb.arc(cell)
        lines.append(f"    {cell.name} u{k} (.{a.pin_in}({nets[k]}), .{a.pin_out}({nets[k + 1]}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def script(liberty: Path, netlist: Path) -> str:
    cfg = _cfg()
    period = S.spec()["block"]["sdc"]["clock_period"]
    return "\n".join([
        f"read_liberty {Path(liberty).resolve()}",
        f"read_verilog {Path(netlist).resolve()}",
        "link_design es_sta_chain",
        f"create_clock -name vclk -period {period}",
        "set_input_delay 0 -clock vclk [get_ports in]",
        "set_output_delay 0 -clock vclk [get_ports out]",
        f"set_input_transition {cfg['input_transition']} [get_ports in]",
        f"set_load {cfg['load']} [get_ports out]",
        "puts \"ES> rise\"",
        f"report_checks -rise_to [get_ports out] -digits {DIGITS}",
        "puts \"ES> fall\"",
        f"report_checks -fall_to [get_ports out] -digits {DIGITS}",
        "report_power",           # reads the internal-power tables, as the flow's floorplan step does
        "puts \"ES> done\"",
    ]) + "\n"


_ARRIVAL = re.compile(r"^\s*([-\d.]+)\s+data arrival time", re.M)


def run(liberty: Path, cells=None, folder: Path | None = None) -> dict:
    """{'rise': arrival at out (ns), 'fall': ...} from OpenSTA, named by the edge at `out`."""
    cells = list(cells or C.combinational_cells())
    folder = Path(folder or BUILD / Path(liberty).stem)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(chain_netlist(cells))
    (folder / "sta.tcl").write_text(script(liberty, folder / "chain.v"))
    proc = subprocess.run(["sta", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (folder / "sta.log").write_text(log)
    if proc.returncode != 0 or "ES> done" not in log or re.search(r"^(Error|Warning|Critical)", log, re.M):
        raise StaError(f"OpenSTA failed on {liberty} (exit {proc.returncode}); log {folder}/sta.log:\n"
                       f"{log[-1500:]}")
    out = {}
    for edge in ("rise", "fall"):
        part = log.split(f"ES> {edge}", 1)[1]
        m = _ARRIVAL.search(part)
        if not m:
            raise StaError(f"OpenSTA reported no {edge} arrival at out ({folder}/sta.log)")
        out[edge] = float(m.group(1))
    return out


def expected(liberty_text: str, cells=None) -> dict:
    """Arrival at `out` per output edge, walked through the Liberty tables by hand."""
    cells = list(cells or C.combinational_cells())
    figs = Lb.read(liberty_text)
    tables = Lb.tables(liberty_text)
    cfg = _cfg()
    out = {}
    for edge_out in ("rise", "fall"):
        # Walk back from the output edge to the input edge through each cell's sense.
        edges = [edge_out]
        for cell in reversed(cells):
            flip = Lb.arc(cell).inverting
            edges.insert(0, _other(edges[0]) if flip else edges[0])
        slew, arrival = cfg["input_transition"], 0.0
        for k, cell in enumerate(cells):
            a = Lb.arc(cell)
            edge = edges[k + 1]
            load = cfg["load"] if k + 1 == len(cells) else _pin_cap(figs, cells[k + 1], edge)
            table = lambda name: tables[(cell.name, a.pin_out, name)]
            arrival += Lb.interpolate(table(f"cell_{edge}"), slew, load)
            slew = Lb.interpolate(table(f"{edge}_transition"), slew, load)
        out[edge_out] = arrival
    return out


def _other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def _pin_cap(figs: dict, cell, edge: str) -> float:
    return figs[(cell.name, Lb.arc(cell).pin_in, f"{edge}_capacitance")]


def main(argv=None) -> int:
    status = 0
    for corner in S.spec()["corners"]:
        lib = Lb.view_path(corner)
        got = run(lib)
        want = expected(lib.read_text())
        for edge in ("rise", "fall"):
            ok = abs(got[edge] - want[edge]) <= tolerance()
            status |= not ok
            print(f"{lib.name}: out {edge} arrival OpenSTA {got[edge]:.6f} ns, "
                  f"tables {want[edge]:.6f} ns {'ok' if ok else 'MISMATCH'}")
    return status


def tolerance() -> float:
    """OpenSTA prints DIGITS decimals; allow a few units of the last one."""
    return 5 * 10.0 ** -DIGITS
