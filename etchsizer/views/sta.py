"""OpenSTA reads each Liberty view: it times a path through every combinational cell, and each
latch's arcs and checks; every figure it prints must equal the Liberty tables' own interpolation.

The chain is a gate-level path, input port -> each combinational cell in catalogue order -> output
port, with the spec's input transition and output load (`views.sta`), both off the table index so
the timer must interpolate. `expected` walks the same chain with the Liberty tables over the
index each table states in the file (each drive has its own: bilinear interpolation, the
receiving pin's edge capacitance as load).

Each latch sits alone in a netlist (`latch_netlist`): an input port on D, the clock port on its
enable, Q on the output port with the spec's load; D and the enable ramp with the spec's data
and clock transitions (different, so the two axes of a constraint table are told apart). The
clock has the block's period and its edges are propagated, so the enable pin sees the port's
transition. D arrives a quarter period after the opening edge, inside the transparent phase, so
OpenSTA times the path through the latch. From its reports (`LATCH_FIGURES`):
  enable_to_q_{rise,fall}   the Q line's delay on the path launched at the enable (opening edge)
  d_to_q_{rise,fall}        the Q line's delay on the path through D while transparent
  setup_{rise,fall}         "library setup time" of the time-borrowing check (D's edge), against
                            the closing edge: OpenSTA prints it negated (it shortens the pulse)
  hold_{rise,fall}          "library hold time" of the min-path check at the closing edge
  min_pulse_width           "required pulse width" of the enable at its active level
Each is read beside the enable edge (or pulse level) OpenSTA took it at, which must be the
latch's own; `latch_expected` reads the same tables at the same slews and load.

    python -m etchsizer sta            # report every corner
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import cells as C
from ..views import liberty as Lb
from .. import spec as S

BUILD = S.build_dir() / "views" / "sta"
DIGITS = S.spec()["views"]["sta"]["digits"]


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


def _sta(folder: Path, liberty: Path) -> str:
    """Run sta.tcl in `folder`; the log, unless OpenSTA failed or stopped short."""
    proc = subprocess.run(["sta", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (folder / "sta.log").write_text(log)
    if proc.returncode != 0 or "ES> done" not in log or re.search(r"^(Error|Critical)", log, re.M):
        raise StaError(f"OpenSTA failed on {liberty} (exit {proc.returncode}); log {folder}/sta.log:\n"
                       f"{log[-1500:]}")
    return log


def _warnings(log: str) -> list[str]:
    return re.findall(r"^Warning.*$", log, re.M)


def run(liberty: Path, cells=None, folder: Path | None = None) -> dict:
    """{'rise': arrival at out (ns), 'fall': ...} from OpenSTA, named by the edge at `out`."""
    cells = list(cells or C.combinational_cells())
    folder = Path(folder or BUILD / Path(liberty).stem)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(chain_netlist(cells))
    (folder / "sta.tcl").write_text(script(liberty, folder / "chain.v"))
    log = _sta(folder, liberty)
    if _warnings(log):
        raise StaError(f"OpenSTA warned on {liberty}; log {folder}/sta.log:\n" + "\n".join(_warnings(log)))
    out = {}
    for edge in ("rise", "fall"):
        part = log.split(f"ES> {edge}", 1)[1]
        m = _ARRIVAL.search(part)
        if not m:
            raise StaError(f"OpenSTA reported no {edge} arrival at out ({folder}/sta.log)")
        out[edge] = float(m.group(1))
    return out


def expected(liberty_text: str, cells=None) -> dict:
    """Arrival at `out` per output edge, interpolated here from the Liberty tables over the index the
    file states, arc after arc along the chain (no timer code)."""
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


# --------------------------------------------------------------------------- latches
LATCH_FIGURES = ("enable_to_q_rise", "enable_to_q_fall", "d_to_q_rise", "d_to_q_fall",
                 "setup_rise", "setup_fall", "hold_rise", "hold_fall", "min_pulse_width")
_EDGE = {"^": "rise", "v": "fall"}


def latch_netlist(cell) -> str:
    """module es_sta_latch (d, en, q): the latch alone between ports."""
    lt = cell.latch
    return "\n".join(["module es_sta_latch (d, en, q);", "    input d;", "    input en;", "    output q;",
                      f"    {cell.name} u0 (.{lt.data}(d), .{lt.enable}(en), .{lt.output}(q));",
                      "endmodule"]) + "\n"


def _period() -> float:
    return S.spec()["block"]["sdc"]["clock_period"]


def opening_edge(cell) -> str:
    """The enable edge that makes the latch transparent."""
    return "rise" if cell.latch.active else "fall"


def closing_edge(cell) -> str:
    return _other(opening_edge(cell))


def _data_arrival(cell) -> float:
    """D's arrival (ns from the clock's rise): a quarter period after the opening edge, inside
    the transparent half of the period (the clock rises at 0 and falls at half the period)."""
    opens = 0.0 if cell.latch.active else _period() / 2
    return opens + _period() / 4


def latch_script(liberty: Path, netlist: Path, cell) -> str:
    cfg = _cfg()
    q = "[get_ports q]"
    d, en = f"[get_pins u0/{cell.latch.data}]", f"[get_pins u0/{cell.latch.enable}]"
    report = f"-digits {DIGITS} -fields {{slew cap}}"
    lines = [
        f"read_liberty {Path(liberty).resolve()}",
        f"read_verilog {Path(netlist).resolve()}",
        "link_design es_sta_latch",
        f"create_clock -name clk -period {_period()} [get_ports en]",
        "set_propagated_clock [all_clocks]",          # the enable pin sees the port's transition
        f"set_input_delay {_data_arrival(cell)} -clock clk [get_ports d]",
        f"set_output_delay 0 -clock clk {q}",
        f"set_input_transition {cfg['input_transition']} [get_ports d]",
        f"set_input_transition {cfg['clock_transition']} [get_ports en]",
        f"set_load {cfg['load']} {q}",
    ]
    for edge in ("rise", "fall"):
        lines += [f'puts "ES> enable_to_q_{edge}"', f"report_checks -through {en} -{edge}_to {q} {report}",
                  f'puts "ES> d_to_q_{edge}"', f"report_checks -through {d} -{edge}_to {q} {report}",
                  f'puts "ES> setup_{edge}"', f"report_checks -{edge}_to {d} -path_delay max {report}",
                  f'puts "ES> hold_{edge}"', f"report_checks -{edge}_to {d} -path_delay min {report}"]
    lines += ['puts "ES> min_pulse_width"', f"report_check_types -min_pulse_width -verbose -digits {DIGITS}",
              'puts "ES> done"']
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class LatchReport:
    figures: dict                 # figure -> ns as OpenSTA printed it (setup: the setup time, un-negated)
    edges: dict                   # figure -> the enable's edge ('rise'/'fall') or pulse level ('high'/'low')
    q_edges: dict                 # figure -> the edge at Q or D the report is for
    warnings: tuple


def run_latch(liberty: Path, cell, folder: Path | None = None) -> LatchReport:
    """Every latch figure OpenSTA prints for `cell` from `liberty` (a figure it does not report
    is absent). Warnings are kept: `latch_problems` counts each as a problem."""
    folder = Path(folder or BUILD / Path(liberty).stem / cell.func)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "latch.v").write_text(latch_netlist(cell))
    (folder / "sta.tcl").write_text(latch_script(liberty, folder / "latch.v", cell))
    log = _sta(folder, liberty)
    parts = dict(re.findall(r"^ES> (\w+)\n(.*?)(?=^ES> )", log, re.M | re.S))
    figures, edges, q_edges = {}, {}, {}
    for name in LATCH_FIGURES:
        read = _READERS[name.rsplit("_", 1)[0] if name != "min_pulse_width" else name]
        got = read(parts.get(name, ""), cell)
        if got is not None:
            figures[name], edges[name], q_edges[name] = got
    return LatchReport(figures, edges, q_edges, tuple(_warnings(log)))


def _clock_edges(part: str) -> list[str]:
    return re.findall(r"clock clk \((rise|fall) edge\)", part)


def _pin_line(part: str, pin: str):
    """(numbers, edge) of the report line of instance pin u0/`pin`."""
    m = re.search(rf"^((?:\s+[-\d.]+)+)\s+([v^])\s+u0/{pin} \(", part, re.M)
    return (None, None) if not m else ([float(t) for t in m.group(1).split()], _EDGE[m.group(2)])


def _read_path(part: str, cell):
    """Delay of the Q line, the launching clock edge, Q's edge."""
    nums, q_edge = _pin_line(part, cell.latch.output)
    if nums is None or not _clock_edges(part):
        return None
    return nums[-2], _clock_edges(part)[0], q_edge


def _required_part(part: str) -> str:
    return part.split("data arrival time", 1)[1] if "data arrival time" in part else ""


def _read_setup(part: str, cell):
    """Setup time (the borrowing check prints it negated), the enable edge the check refers to
    (the opening edge, borrowing up to the closing edge less the setup), D's edge."""
    m = re.search(r"^library setup time\s+([-\d.]+)", part, re.M)
    _, d_edge = _pin_line(part, cell.latch.data)
    edges = _clock_edges(_required_part(part))
    return None if not (m and edges) else (-float(m.group(1)), edges[0], d_edge)


def _read_hold(part: str, cell):
    m = re.search(r"^\s*([-\d.]+)\s+[-\d.]+\s+library hold time", part, re.M)
    _, d_edge = _pin_line(part, cell.latch.data)
    edges = _clock_edges(_required_part(part))
    return None if not (m and edges) else (float(m.group(1)), edges[0], d_edge)


def _read_pulse(part: str, cell):
    m = re.search(r"^\s*([-\d.]+)\s+required pulse width \((high|low)\)", part, re.M)
    pin = re.search(r"^Pin: u0/(\w+)", part, re.M)
    if not (m and pin and pin.group(1) == cell.latch.enable):
        return None
    return float(m.group(1)), m.group(2), None


_READERS = {"enable_to_q": _read_path, "d_to_q": _read_path, "setup": _read_setup, "hold": _read_hold,
            "min_pulse_width": _read_pulse}


def latch_lookups(cell) -> dict:
    """figure -> (pin, table key, x, y): the Liberty table each figure is read from and where
    (y None for a table over one variable). Delays over (input slew, load); constraints over
    (enable slew, D slew); the pulse width over the enable slew."""
    cfg, lt = _cfg(), cell.latch
    clk, data, load = cfg["clock_transition"], cfg["input_transition"], cfg["load"]
    closing = {"rise": "rising", "fall": "falling"}[closing_edge(cell)]   # the constraint's timing_type
    out = {}
    for edge in ("rise", "fall"):
        out[f"enable_to_q_{edge}"] = (lt.output, f"{lt.enable}:cell_{edge}", clk, load)
        out[f"d_to_q_{edge}"] = (lt.output, f"{lt.data}:cell_{edge}", data, load)
        out[f"setup_{edge}"] = (lt.data, f"setup_{closing}:{edge}_constraint", clk, data)
        out[f"hold_{edge}"] = (lt.data, f"hold_{closing}:{edge}_constraint", clk, data)
    out["min_pulse_width"] = (lt.enable, f"{opening_edge(cell)}_constraint", clk, None)
    return out


def latch_edges(cell) -> dict:
    """figure -> (the enable edge or pulse level it must be taken at, the edge at Q or D)."""
    out = {}
    for edge in ("rise", "fall"):
        for kind in ("enable_to_q", "d_to_q", "setup"):
            out[f"{kind}_{edge}"] = (opening_edge(cell), edge)
        out[f"hold_{edge}"] = (closing_edge(cell), edge)
    out["min_pulse_width"] = ("high" if cell.latch.active else "low", None)
    return out


def latch_expected(liberty_text: str, cell) -> dict:
    """figure -> ns, each Liberty table read at its slews and load by `lookup` (a figure whose
    table the file lacks is absent)."""
    tables = Lb.tables(liberty_text)
    out = {}
    for name, (pin, key, x, y) in latch_lookups(cell).items():
        table = tables.get((cell.name, pin, key))
        if table is not None:
            out[name] = lookup(table, x, y)
    return out


def lookup(table, x: float, y: float | None = None) -> float:
    """Linear interpolation over index_1 (bilinear with index_2 when y is given), over the index
    the table states, extrapolating from the end segments."""
    def weights(axis, v):
        k = max([n for n in range(len(axis) - 1) if v >= axis[n]] or [0])
        return k, (v - axis[k]) / (axis[k + 1] - axis[k])
    i, u = weights(table.index_1, x)
    if y is None:
        row = table.values[0]
        return (1 - u) * row[i] + u * row[i + 1]
    j, v = weights(table.index_2, y)
    t = table.values
    return ((1 - u) * ((1 - v) * t[i][j] + v * t[i][j + 1])
            + u * ((1 - v) * t[i + 1][j] + v * t[i + 1][j + 1]))


def within(got: float, want: float) -> bool:
    return abs(got - want) <= tolerance()


def latch_problems(report: LatchReport, want: dict, cell) -> dict:
    """figure -> what is wrong with it (figures that agree are absent): not reported, not in the
    tables, taken at another enable edge (or pulse level) or Q/D edge than the latch's, or
    outside the tolerance. Each OpenSTA warning is a problem of its own ('warning k')."""
    out = {}
    for name, (edge, q_edge) in latch_edges(cell).items():
        got, table = report.figures.get(name), want.get(name)
        if got is None or table is None:
            out[name] = f"OpenSTA {'no figure' if got is None else got}, tables {'none' if table is None else table}"
        elif (report.edges[name], report.q_edges[name]) != (edge, q_edge):
            out[name] = f"taken at enable {report.edges[name]} / {report.q_edges[name]}, not {edge} / {q_edge}"
        elif not within(got, table):
            out[name] = f"OpenSTA {got:.{DIGITS}f} ns, tables {table:.{DIGITS}f} ns"
    out.update({f"warning {k}": w for k, w in enumerate(report.warnings)})
    return out


def latch_cells() -> list:
    return [c for c in C.all_cells() if c.sequential]


def _ns(v) -> str:
    return "-" if v is None else f"{v:.{DIGITS}f} ns"


def latch_lines(lib_name: str, cell, report: LatchReport, liberty_text: str, problems: dict) -> list[str]:
    """One line per figure (OpenSTA's value and edge beside the tables'), then any warning."""
    want = latch_expected(liberty_text, cell)
    lines = [f"{lib_name} {cell.name}: {name} at enable {report.edges.get(name, '-')}: OpenSTA "
             f"{_ns(report.figures.get(name))}, tables {_ns(want.get(name))} {problems.get(name, 'ok')}"
             for name in LATCH_FIGURES]
    return lines + [f"{lib_name} {cell.name}: {text}" for key, text in problems.items()
                    if key.startswith("warning")]


def main(argv=None) -> int:
    status = 0
    for corner in S.spec()["corners"]:
        lib = Lb.view_path(corner)
        got = run(lib)
        want = expected(lib.read_text())
        for edge in ("rise", "fall"):
            ok = within(got[edge], want[edge])
            status |= not ok
            print(f"{lib.name}: out {edge} arrival OpenSTA {got[edge]:.{DIGITS}f} ns, "
                  f"tables {want[edge]:.{DIGITS}f} ns {'ok' if ok else 'MISMATCH'}")
        for cell in latch_cells():
            report = run_latch(lib, cell)
            problems = latch_problems(report, latch_expected(lib.read_text(), cell), cell)
            status |= bool(problems)
            print(*latch_lines(lib.name, cell, report, lib.read_text(), problems), sep="\n")
    return status


def tolerance() -> float:
    """A few units of the last decimal OpenSTA prints (spec views.sta)."""
    return _cfg()["tolerance_units"] * 10.0 ** -DIGITS
