"""Verilog view: a behavioural model per cell whose specify delays come from the Liberty file.

Each combinational cell is a continuous assignment of its logic with a specify path per arc; the
rise and fall delays are the Liberty table values (cell_rise, cell_fall) at the spec's stated
corner and index position (`views.verilog.delay`), the same position for every drive (its load
scales with the drive), so no interpolation stands between the two views. A latch is a reg that
follows D while its enable is at the active level. Its specify block holds, from the same corner,
the enable-to-Q delay on the opening edge and D-to-Q (rise, fall) at the delay position, and its
checks: `$setuphold` of D (each edge its own limits) against the closing edge and `$width` of the
enable's active pulse, read at the constraint tables' position `views.verilog.constraint`. The
limits are specparams, which the model also checks itself (Icarus parses timing checks but does
not run them): a D edge at o ns from the closing edge violates when -setup < o < hold, an active
pulse when shorter than the width; a violation toggles the notifier, which leaves Q unknown.

The check that the model tells the truth: the same sequence of input vectors runs through
the committed model in Icarus and through the cell's extracted netlist in ngspice, and the
output sampled at the end of every vector period must agree at every corner. A latch's vectors
are a sequence (transparent, opaque with D toggling on a stored 0 and a stored 1, reopening),
run at the spec's latch corners; its retention check holds it opaque for `views.verilog.latch.hold`
with D at the other level, which a storage node left floating does not survive.

    python -m etchsizer verilog        # regenerate views/es_sc_hd.v from views/*.lib
"""
from __future__ import annotations

import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

from .. import cells as C
from ..views import liberty as Lb
from ..sim import ngspice as sim
from ..sim import witness
from .. import spec as S

BUILD = S.build_dir() / "views" / "verilog"


class VerilogError(S.EtchError, RuntimeError):
    """The model cannot be written, or a simulator failed."""


def _v() -> dict:
    return S.spec()["views"]["verilog"]


def view_path() -> Path:
    return S.REPO / S.spec()["views"]["dir"] / _v()["file"].format(lib=S.spec()["library"]["name"])


# --------------------------------------------------------------------------- delays
def _timed(cells) -> list:
    """The cells with one combinational arc (a latch's specify figures are `latch_timing`)."""
    return [c for c in cells if not c.sequential]


def delay_point() -> tuple:
    """(corner, slew index, load index) of the stated delay position."""
    d = _v()["delay"]
    try:
        return (d["corner"], *Lb.index_position(d, "views.verilog.delay"))
    except Lb.LibertyError as err:
        raise VerilogError(str(err)) from None


def delay_conditions(liberty_text: str, cells) -> dict:
    """cell -> (input slew ns, load pF) at the delay position, as the Liberty file indexes it
    (the combinational cells only)."""
    _, i, j = delay_point()
    tables = Lb.tables(liberty_text)
    out = {}
    for cell in _timed(cells):
        t = tables[(cell.name, Lb.arc(cell).pin_out, "cell_rise")]
        out[cell.name] = (t.index_1[i], t.index_2[j])
    return out


def liberty_delays(liberty_text: str, cells) -> dict:
    """cell -> (rise, fall) in ns: cell_rise / cell_fall of its arc at the delay point (cells
    with one combinational arc only)."""
    _, i, j = delay_point()
    figs = Lb.read(liberty_text)
    out = {}
    for cell in _timed(cells):
        a = Lb.arc(cell)
        out[cell.name] = tuple(figs[(cell.name, a.pin_out, t, i, j)] for t in ("cell_rise", "cell_fall"))
    return out


def constraint_point() -> tuple:
    """(enable slew index, D slew index) of the stated constraint position, in the constraint
    tables' own index; the pulse width is read at the enable slew index."""
    c = _v()["constraint"]
    i, j = c.get("enable_slew_index"), c.get("data_slew_index")
    n = len(S.spec()["liberty"]["latch"]["constraint"]["slew_indexes"])
    if not (isinstance(i, int) and isinstance(j, int) and 0 <= i < n and 0 <= j < n):
        raise VerilogError(f"views.verilog.constraint {c} must be a position (enable_slew_index, "
                           f"data_slew_index) of the constraint index ({n} slews)")
    return i, j


# A latch's specify figures: name -> (pin, table key as Lb.tables keys it, position kind). {enable},
# {data}, {output} are the latch's pins; {opens} the opening edge; {closes} the closing edge's
# timing_type suffix.
LATCH_TABLES = {
    "enable_rise": ("output", "{enable}:cell_rise", "delay"),
    "enable_fall": ("output", "{enable}:cell_fall", "delay"),
    "data_rise": ("output", "{data}:cell_rise", "delay"),
    "data_fall": ("output", "{data}:cell_fall", "delay"),
    "setup_rise": ("data", "setup_{closes}:rise_constraint", "constraint"),
    "setup_fall": ("data", "setup_{closes}:fall_constraint", "constraint"),
    "hold_rise": ("data", "hold_{closes}:rise_constraint", "constraint"),
    "hold_fall": ("data", "hold_{closes}:fall_constraint", "constraint"),
    "width": ("enable", "{opens}_constraint", "pulse"),
}


def _latch_table(cell, name: str) -> tuple:
    """(pin, table key) of one specify figure of a latch."""
    lt = cell.latch
    role, key, _ = LATCH_TABLES[name]
    words = {"enable": lt.enable, "data": lt.data, "output": lt.output,
             "opens": "rise" if lt.active else "fall", "closes": "falling" if lt.active else "rising"}
    return getattr(lt, role), key.format(**words)


def _position(kind: str) -> tuple:
    """(row, column) of a table at the stated position of its kind."""
    if kind == "delay":
        return delay_point()[1:]
    i, j = constraint_point()
    return (i, j) if kind == "constraint" else (0, i)        # a pulse table is one row over the enable slew


def latch_timing(liberty_text: str, cell) -> dict:
    """Specify figure name -> ns: each table's value at its stated position."""
    tables = Lb.tables(liberty_text)
    out = {}
    for name, (_, _, kind) in LATCH_TABLES.items():
        pin, key = _latch_table(cell, name)
        table = tables.get((cell.name, pin, key))
        if table is None:
            raise VerilogError(f"{cell.name}: the Liberty file has no {pin} {key} table")
        row, col = _position(kind)
        out[name] = table.values[row][col]
    return out


def latch_conditions(liberty_text: str, cell) -> dict:
    """{'delay': (input slew, load), 'constraint': (enable slew, D slew)} at the stated positions,
    as the Liberty file indexes the tables."""
    tables = Lb.tables(liberty_text)
    (i, j), (ci, cj) = delay_point()[1:], constraint_point()
    delay = tables[(cell.name, *_latch_table(cell, "enable_rise"))]
    check = tables[(cell.name, *_latch_table(cell, "setup_rise"))]
    return {"delay": (delay.index_1[i], delay.index_2[j]), "constraint": (check.index_1[ci], check.index_2[cj])}


_UNITS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}


def timescale_ns() -> tuple:
    """(unit, precision) of the spec's timescale, in ns; the Liberty time unit is 1 ns."""
    parts = []
    for part in _v()["timescale"].split("/"):
        m = re.fullmatch(r"\s*(1|10|100)\s*([munpf]?s)\s*", part)
        if not m:
            raise VerilogError(f"bad timescale '{_v()['timescale']}'")
        parts.append(int(m.group(1)) * _UNITS[m.group(2)])
    if parts[0] != 1.0:
        raise VerilogError("the timescale unit must be 1ns, the Liberty time unit")
    return tuple(parts)


PRECISION = timescale_ns()[1]


def _ns(v: float) -> str:
    """A delay in ns at the timescale's precision."""
    decimals = max(0, round(-math.log10(PRECISION)))
    return f"{v:.{decimals}f}"


# --------------------------------------------------------------------------- the model
def _ports(cell) -> list[str]:
    """Module header and port declarations: outputs then inputs, the supplies under
    USE_POWER_PINS as the kit's models have them."""
    sup = S.spec()["library"]["supplies"]
    pg = [sup[k] for k in ("power", "ground", "nwell", "pwell")]
    ports = [*cell.outputs, *cell.inputs]
    return [f"module {cell.name} ({', '.join(ports)}",
            "`ifdef USE_POWER_PINS",
            f"    , {', '.join(pg)}",
            "`endif",
            ");",
            *(f"    output {p};" for p in cell.outputs),
            *(f"    input {p};" for p in cell.inputs),
            "`ifdef USE_POWER_PINS",
            f"    inout {', '.join(pg)};",
            "`endif"]


def _logic_body(cell, rise: float, fall: float) -> list[str]:
    a = Lb.arc(cell)
    return [*(f"    assign {out} = {expr};" for out, expr in cell.logic.items()),
            "    specify",
            f"        ({a.pin_in} => {a.pin_out}) = ({_ns(rise)}, {_ns(fall)});",
            "    endspecify"]


def _edges(cell) -> tuple:
    """(opening, closing) edge keywords of the enable."""
    return ("posedge", "negedge") if cell.latch.active else ("negedge", "posedge")


def _latch_body(cell, timing: dict) -> list[str]:
    lt = cell.latch
    en, d, q = lt.enable, lt.data, lt.output
    opens, closes = _edges(cell)
    t = {k: _ns(v) for k, v in timing.items()}
    return [f"    reg {q};",
            "    reg notifier;          // toggled by a timing-check violation, which leaves Q unknown",
            f"    // {q} follows {d} while {en} = {lt.active}, else holds.",
            f"    always @({d} or {en})",
            f"        if ({en} == 1'b{lt.active}) {q} = {d};",
            "    always @(notifier)",
            f"        {q} = 1'bx;",
            f"    // Limits (ns) of {d} against the closing edge ({closes} {en}), per {d} edge, and of {en}'s active pulse.",
            f"    specparam tsetup_rise = {t['setup_rise']}, thold_rise = {t['hold_rise']},",
            f"              tsetup_fall = {t['setup_fall']}, thold_fall = {t['hold_fall']}, twidth = {t['width']};",
            "    specify",
            f"        ({opens} {en} => ({q} +: {d})) = ({t['enable_rise']}, {t['enable_fall']});",
            f"        ({d} => {q}) = ({t['data_rise']}, {t['data_fall']});",
            f"        $setuphold({closes} {en}, posedge {d}, tsetup_rise, thold_rise, notifier);",
            f"        $setuphold({closes} {en}, negedge {d}, tsetup_fall, thold_fall, notifier);",
            f"        $width({opens} {en}, twidth, 0, notifier);",
            "    endspecify",
            "    // Icarus parses the timing checks above but does not run them: the model checks the same",
            f"    // limits. A {d} edge o ns from the closing edge violates when -tsetup < o < thold; an active",
            f"    // pulse of {en} when shorter than twidth. Edges at time 0 are the initial levels.",
            "    real t_open = -1.0e9, t_close = -1.0e9, t_rise = -1.0e9, t_fall = -1.0e9;",
            "    task violation(input [8*16:1] check);",
            "        begin",
            "            notifier = (notifier !== 1'b1);",
            f'            $display("%m: %0s violation at %0.3f ns", check, $realtime);',
            "        end",
            "    endtask",
            f"    always @(posedge {d}) if ($realtime > 0) begin",
            "        t_rise = $realtime;",
            "        if (t_rise - t_close < thold_rise) violation(\"hold\");",
            "    end",
            f"    always @(negedge {d}) if ($realtime > 0) begin",
            "        t_fall = $realtime;",
            "        if (t_fall - t_close < thold_fall) violation(\"hold\");",
            "    end",
            f"    always @({opens} {en}) if ($realtime > 0) t_open = $realtime;",
            f"    always @({closes} {en}) if ($realtime > 0) begin",
            "        t_close = $realtime;",
            "        if (t_close - t_rise < tsetup_rise && t_rise - t_close < thold_rise) violation(\"setuphold\");",
            "        if (t_close - t_fall < tsetup_fall && t_fall - t_close < thold_fall) violation(\"setuphold\");",
            "        if (t_close - t_open < twidth) violation(\"width\");",
            "    end"]


def module(cell, rise: float | None = None, fall: float | None = None, timing: dict | None = None) -> str:
    """A cell's module: a latch's behaviour with its specify figures (`latch_timing`), or a
    combinational cell's logic with its specify (rise, fall) delays."""
    body = _latch_body(cell, timing) if cell.sequential else _logic_body(cell, rise, fall)
    return "\n".join(_ports(cell) + body + ["endmodule"])


def render(cells, liberty_text: str) -> str:
    corner, i, j = delay_point()
    ci, cj = constraint_point()
    delays = liberty_delays(liberty_text, cells)
    at = delay_conditions(liberty_text, cells)
    head = [f"// {S.spec()['library']['name']}: behavioural models. Specify delays (rise, fall) are",
            f"// the Liberty cell_rise / cell_fall at corner {corner}, index position [{i}][{j}] of each",
            "// cell's tables (its load scales with the drive). A latch's setup and hold are its",
            f"// constraint tables' [{ci}][{cj}] (enable slew, D slew), its width the pulse table's [{ci}].",
            f"`timescale {_v()['timescale']}", ""]
    body = []
    for cell in cells:
        if cell.sequential:
            cond = latch_conditions(liberty_text, cell)
            comment = (f"// {cell.name}: level-sensitive latch; delays at input slew {Lb.fmt(cond['delay'][0])} ns, "
                       f"load {Lb.fmt(cond['delay'][1])} pF; checks at enable slew {Lb.fmt(cond['constraint'][0])} ns, "
                       f"D slew {Lb.fmt(cond['constraint'][1])} ns")
            text = module(cell, timing=latch_timing(liberty_text, cell))
        else:
            slew, load = at[cell.name]
            comment, text = (f"// {cell.name}: input slew {Lb.fmt(slew)} ns, load {Lb.fmt(load)} pF",
                             module(cell, *delays[cell.name]))
        body += [comment, "`celldefine", text, "`endcelldefine", ""]
    return "\n".join(head + body)


def liberty_for_delays() -> Path:
    return Lb.view_path(delay_point()[0])


def write(path: Path | None = None, cells=None) -> Path:
    cells = list(cells or C.all_cells())
    path = Path(path or view_path())
    path.write_text(render(cells, liberty_for_delays().read_text()))
    return path


_SPECIFY = re.compile(r"module\s+(\w+).*?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-\d.eE+]+)\s*,"
                      r"\s*([-\d.eE+]+)\s*\)", re.S)
_NUM = r"([-\d.eE+]+)"


def _modules(text: str) -> dict:
    """module name -> its text."""
    return {m.group(1): m.group(0) for m in re.finditer(r"module\s+(\w+).*?endmodule", text, re.S)}


def read_specify(text: str) -> dict:
    """cell -> (rise, fall) in ns as written in a model file: the one path of each module with a
    single level-sensitive path and no timing check (a combinational cell's arc)."""
    out = {}
    for name, body in _modules(text).items():
        m = _SPECIFY.search(body)
        if m and not re.search(r"\$\w+\s*\(|=>\s*\(", body):
            out[name] = (float(m.group(4)), float(m.group(5)))
    return out


def read_latch_specify(text: str) -> dict:
    """latch cell -> what its specify block states, by name: the edge-sensitive path's edge and
    (rise, fall) ('enable_edge', 'enable_rise', 'enable_fall'), the D path's ('data_rise',
    'data_fall', 'data_path'), each $setuphold's reference edge and limits by D's edge
    ('setup_rise_edge', 'setup_rise', 'hold_rise', ...; a limit named by a specparam is its
    value), $width's edge and limit ('width_edge', 'width'). Modules with no edge-sensitive path are left out."""
    out = {}
    for name, body in _modules(text).items():
        path = re.search(rf"\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*\w+\s*\+:\s*\w+\s*\)\s*\)"
                         rf"\s*=\s*\(\s*{_NUM}\s*,\s*{_NUM}\s*\)", body)
        if not path:
            continue
        params = {k: float(v) for k, v in re.findall(rf"\b(\w+)\s*=\s*{_NUM}(?=\s*[,;])",
                                                     ";".join(re.findall(r"specparam(.*?;)", body, re.S)))}
        value = lambda word: params[word] if word in params else float(word)
        got = {"enable_edge": f"{path.group(1)} {path.group(2)}",
               "enable_rise": float(path.group(3)), "enable_fall": float(path.group(4))}
        data = re.search(rf"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*{_NUM}\s*,\s*{_NUM}\s*\)", body)
        if data:
            got.update(data_path=f"{data.group(1)} => {data.group(2)}",
                       data_rise=float(data.group(3)), data_fall=float(data.group(4)))
        for ref, edge, setup, hold in re.findall(r"\$setuphold\s*\(\s*(\w+\s+\w+)\s*,\s*(posedge|negedge)\s+\w+"
                                                 r"\s*,\s*([-\w.]+)\s*,\s*([-\w.]+)", body):
            d_edge = "rise" if edge == "posedge" else "fall"
            got.update({f"setup_{d_edge}_edge": ref, f"setup_{d_edge}": value(setup), f"hold_{d_edge}": value(hold)})
        width = re.search(r"\$width\s*\(\s*(\w+\s+\w+)\s*,\s*([-\w.]+)", body)
        if width:
            got.update(width_edge=width.group(1), width=value(width.group(2)))
        out[name] = got
    return out


def latch_specify_expected(liberty_text: str, cell) -> dict:
    """What a latch's specify block must state (`read_latch_specify`'s names)."""
    lt, (opens, closes) = cell.latch, _edges(cell)
    return {**latch_timing(liberty_text, cell), "enable_edge": f"{opens} {lt.enable}",
            "data_path": f"{lt.data} => {lt.output}", "setup_rise_edge": f"{closes} {lt.enable}",
            "setup_fall_edge": f"{closes} {lt.enable}", "width_edge": f"{opens} {lt.enable}"}


def latch_specify_mismatches(verilog_text: str, liberty_text: str, cells) -> list[str]:
    """Latch specify figures more than half the timescale precision from the Liberty value at the
    stated position, or missing; edges other than the latch's."""
    written = read_latch_specify(verilog_text)
    problems = []
    for cell in (c for c in cells if c.sequential):
        got = written.get(cell.name, {})
        for key, want in latch_specify_expected(liberty_text, cell).items():
            have = got.get(key)
            if isinstance(want, str):
                bad = have != want
            else:
                bad = have is None or abs(have - want) > PRECISION / 2 + 1e-9
            if bad:
                problems.append(f"{cell.name} {key}: specify {have}, Liberty {want}")
    return problems


def specify_mismatches(verilog_text: str, liberty_text: str, cells) -> list[str]:
    """Cells whose specify (rise, fall) is more than half the timescale precision (0.5 ps)
    from the Liberty value, or missing."""
    written = read_specify(verilog_text)
    problems = []
    for name, want in liberty_delays(liberty_text, cells).items():
        got = written.get(name)
        # (1e-9 ns of slack for the float rounding of a value exactly halfway between steps)
        if got is None or any(abs(g - w) > PRECISION / 2 + 1e-9 for g, w in zip(got, want)):
            problems.append(f"{name}: specify (rise, fall) {got}, Liberty {want}")
    return problems


# --------------------------------------------------------------------------- vectors
def vectors(cell) -> list[dict]:
    """The check's input sequence. A latch: `latch_vectors`. Otherwise every ordered pair of
    input states back to back: each transition (and each hold) of every input appears at least once."""
    if cell.sequential:
        return latch_vectors(cell)
    states = [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]
    return [v for u, w in itertools.product(states, repeat=2) for v in (u, w)]


# A latch's sequence as (D, open) per vector: one input changes at a time, so no closing edge
# races D. It starts open, so the model's Q is never x.
LATCH_SEQUENCE = (
    (0, True), (1, True), (0, True),                    # transparent: Q follows D up, then down
    (0, False), (1, False), (0, False), (1, False),     # closed on a 0: D toggles, Q holds
    (1, True),                                          # reopened: Q takes the new D (rises)
    (1, False), (0, False), (1, False), (0, False),     # closed on a 1: D toggles, Q holds
    (0, True),                                          # reopened: Q takes the new D (falls)
)


def latch_input(cell, data: int, is_open: bool) -> dict:
    """The latch's input vector: D = data, the enable at its active level when open."""
    lt = cell.latch
    if set(cell.inputs) != {lt.data, lt.enable}:
        raise VerilogError(f"{cell.name}: latch vectors drive {lt.data} and {lt.enable} only, "
                           f"not {', '.join(cell.inputs)}")
    level = {lt.data: data, lt.enable: lt.active if is_open else 1 - lt.active}
    return {p: level[p] for p in cell.inputs}


def latch_vectors(cell) -> list[dict]:
    return [latch_input(cell, d, is_open) for d, is_open in LATCH_SEQUENCE]


def expected(cell, vecs: list[dict]) -> list[dict]:
    """Outputs by the cell's definition: its logic, or a latch (x until first open, then D while
    open, held while closed)."""
    if not cell.sequential:
        return [{o: Lb.evaluate(e, v) for o, e in cell.logic.items()} for v in vecs]
    lt, q, out = cell.latch, "x", []
    for v in vecs:
        q = v[lt.data] if v[lt.enable] == lt.active else q
        out.append({lt.output: q})
    return out


def icarus(cell, model: Path, vecs: list[dict], folder: Path) -> list[dict]:
    """Outputs of the Verilog model sampled at the end of each vector period."""
    period = _v()["vector_period"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tb = [f"`timescale {_v()['timescale']}", "module tb;",
          *(f"    reg {p};" for p in cell.inputs), *(f"    wire {p};" for p in cell.outputs),
          f"    {cell.name} dut ({', '.join(f'.{p}({p})' for p in (*cell.outputs, *cell.inputs))});",
          "    initial begin"]
    for v in vecs:
        tb += [f"        {p} = 1'b{v[p]};" for p in cell.inputs]
        tb += [f"        #{period};",
               "        $display(\"ES> " + " ".join(f"%b" for _ in cell.outputs) + "\", "
               + ", ".join(cell.outputs) + ");"]
    tb += ["        $finish;", "    end", "endmodule"]
    (folder / "tb.v").write_text("\n".join(tb) + "\n")
    vvp = folder / "tb.vvp"
    _run(["iverilog", "-gspecify", "-o", str(vvp), str(Path(model).resolve()), "tb.v"], folder)
    out = _run(["vvp", "-n", str(vvp)], folder)
    rows = [line.split()[1:] for line in out.splitlines() if line.startswith("ES>")]
    if len(rows) != len(vecs):
        raise VerilogError(f"Icarus gave {len(rows)} samples for {len(vecs)} vectors ({folder})")
    return [{o: _bit(b) for o, b in zip(cell.outputs, row)} for row in rows]


def _bit(text: str):
    return int(text) if text in ("0", "1") else "x"


def _run(cmd: list, folder: Path) -> str:
    proc = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0:
        raise VerilogError(f"{' '.join(cmd)} failed in {folder}:\n{proc.stdout}{proc.stderr}")
    return proc.stdout


# --------------------------------------------------------------------------- ngspice
def logic_level(v: float, vdd: float):
    """1 or 0 when v lies within the spec's rail margin (a fraction of vdd) of that rail, the
    margin itself included; else 'x'."""
    margin = _v()["rail_margin"] * vdd
    if v >= vdd - margin:
        return 1
    if v <= margin:
        return 0
    return "x"


def _instance(cell, dut: "Lb.Dut", tag: str = "") -> list[str]:
    """The netlist instance (nets in_<pin><tag>, out_<pin><tag>, supply vdd) with the delay
    position's load on each output."""
    _, _, j = delay_point()
    sup = S.spec()["library"]["supplies"]
    nets = {sup["power"]: "vdd", sup["nwell"]: "vdd", sup["ground"]: "0", sup["pwell"]: "0"}
    nets.update({p: f"in_{p}{tag}" for p in cell.inputs})
    nets.update({p: f"out_{p}{tag}" for p in cell.outputs})
    nets = {k.upper(): v for k, v in nets.items()}
    load = sim.num(Lb.index_load(cell)[j])
    return [f"x{tag or '1'} {' '.join(nets[p.upper()] for p in dut.ports)} {dut.subckt}",
            *(f"cl_{p}{tag} out_{p}{tag} 0 {load}p" for p in cell.outputs)]


def _sources(cell, vecs: list[dict], vdd: float, tag: str = "") -> list[str]:
    """A PWL source per input stepping through the vectors, one per vector period; each change is
    a full ramp of the delay position's slew at the start of its period."""
    period = _v()["vector_period"]
    ramp = Lb.full_ramp(Lb.index_slew()[delay_point()[1]])
    n = sim.num
    lines = []
    for p in cell.inputs:
        pts, level = [f"0 {n(vecs[0][p] * vdd)}"], vecs[0][p]
        for k, v in enumerate(vecs[1:], start=1):
            if v[p] != level:
                pts += [f"{n(k * period)}n {n(level * vdd)}", f"{n(k * period + ramp)}n {n(v[p] * vdd)}"]
                level = v[p]
        lines.append(f"v_{p}{tag} in_{p}{tag} 0 pwl({' '.join(pts)})")
    return lines


def _deck_head(cell, corner: str, dut: "Lb.Dut", what: str) -> list[str]:
    return [f"* {cell.name} ({dut.source}): {what} at {corner}",
            sim.corner_header(corner), f".include {Path(dut.netlist).resolve()}",
            f"vdd vdd 0 {sim.num(sim.supply(corner))}"]


def spice(cell, corner: str, dut: "Lb.Dut", vecs: list[dict], folder: Path) -> list[dict]:
    """Outputs of the netlist in ngspice sampled at the end of each vector period: 1 or 0
    when within the spec's margin of a rail, else 'x'."""
    period = _v()["vector_period"]
    vdd = sim.supply(corner)
    n = sim.num
    lines = [*_deck_head(cell, corner, dut, "against its Verilog vectors"),
             *_instance(cell, dut), *_sources(cell, vecs, vdd)]
    for k in range(len(vecs)):
        for p in cell.outputs:
            lines.append(f".meas tran s_{p.lower()}_{k} find v(out_{p}) at={n((k + 1) * period)}n")
    lines += witness.lines("vdd", f"{n(period)}n")
    lines += [f".tran {n(S.spec()['characterisation']['tran_step'])}n {n(len(vecs) * period)}n", ".end"]
    res = sim.run("\n".join(lines) + "\n", folder, name="vectors")
    witness.require(res.measures, corner, f"{cell.name} vectors at {corner}")
    return [{p: logic_level(res.measures[f"s_{p.lower()}_{k}"], vdd) for p in cell.outputs}
            for k in range(len(vecs))]


def agree(cell, corner: str, dut: "Lb.Dut", model: Path, folder: Path) -> list[str]:
    """Vectors where the netlist and the model disagree (empty when they agree everywhere)."""
    vecs = vectors(cell)
    got_spice = spice(cell, corner, dut, vecs, folder / "spice")
    got_model = icarus(cell, model, vecs, folder / "icarus")
    return [f"{cell.name} {corner} vector {k} {v}: ngspice {s}, Verilog {m}"
            for k, (v, s, m) in enumerate(zip(vecs, got_spice, got_model)) if s != m]


# --------------------------------------------------------------------------- retention
def _latch_spec() -> dict:
    return _v()["latch"]


def latch_corners() -> list[str]:
    return list(_latch_spec()["corners"])


def retention_vectors(cell, stored: int) -> list[dict]:
    """Open on the stored value, closed, then D at the other level (held from there on)."""
    return [latch_input(cell, stored, True), latch_input(cell, stored, False),
            latch_input(cell, 1 - stored, False)]


def retention_gmins() -> tuple[float, float]:
    """(gmin the retention deck runs at, the decade-lower gmin its verdict is checked against)."""
    gmin = _latch_spec()["gmin"]
    return gmin, gmin * _latch_spec()["gmin_recheck"]


def retention_deck(cell, corner: str, dut: "Lb.Dut", gmin: float | None = None) -> str:
    """One copy of the latch per stored value, each with its own inputs: opaque with D at the
    other level for the spec's hold time, on its coarse step; Q read at the end. gmin is set low
    (ngspice's 1e-12 S default across every junction would drain a floating node in ms, whatever
    the cell), so the cell's own leakage decides."""
    hold, step = _latch_spec()["hold"], _latch_spec()["step"]
    gmin = retention_gmins()[0] if gmin is None else gmin
    vdd = sim.supply(corner)
    n = sim.num
    vecs = {s: retention_vectors(cell, s) for s in (0, 1)}
    end = (len(vecs[0]) - 1) * _v()["vector_period"] * 1e-9 + hold      # s: periods (ns) to D's change, then the hold
    lines = _deck_head(cell, corner, dut, f"retention for {n(hold)} s")
    lines.append(f".option gmin={n(gmin)}")
    for stored, seq in vecs.items():
        tag = f"_s{stored}"
        lines += [*_instance(cell, dut, tag), *_sources(cell, seq, vdd, tag),
                  f".meas tran q{tag} find v(out_{cell.latch.output}{tag}) at={n(end)}"]
    lines += witness.lines("vdd", n(end))
    lines += [f".tran {n(step)} {n(end)}", ".end"]
    return "\n".join(lines) + "\n"


def retention(cell, corner: str, dut: "Lb.Dut", folder: Path, gmin: float | None = None) -> dict:
    """stored value -> Q (V) at the end of the hold, at the spec's gmin or the one given."""
    res = sim.run(retention_deck(cell, corner, dut, gmin), folder, name="retention")
    if sim.OP_FAILED.search(res.log):
        raise VerilogError(f"{folder}/retention.sp: the DC operating point did not converge "
                           f"(views.verilog.latch.gmin)")
    witness.require(res.measures, corner, f"{cell.name} retention at {corner}")
    return {s: res.measures[f"q_s{s}"] for s in (0, 1)}


def retention_runs(cell, corner: str, dut: "Lb.Dut", folder: Path) -> dict:
    """gmin -> {stored value: Q (V) after the hold}, at the spec's gmin and a decade lower."""
    return {g: retention(cell, corner, dut, Path(folder) / tag, g)
            for g, tag in zip(retention_gmins(), ("gmin", "gmin_recheck"))}


def retention_verdict(cell, corner: str, runs: dict) -> dict:
    """stored value -> logic level of Q after the hold (1, 0 or 'x'), the same in every run: a
    verdict that moves with gmin is the simulator's, not the cell's, and is refused."""
    vdd = sim.supply(corner)
    levels = [{s: logic_level(q, vdd) for s, q in got.items()} for got in runs.values()]
    if any(level != levels[0] for level in levels):
        shown = "; ".join(f"at gmin {g:g} S " + ", ".join(f"stored {s}: {v:.4f} V" for s, v in got.items())
                          for g, got in runs.items())
        raise VerilogError(f"{cell.name} {corner}: the retention verdict moves with gmin: Q after the hold {shown}")
    return levels[0]


def retention_levels(cell, corner: str, dut: "Lb.Dut", folder: Path) -> dict:
    """The retention verdict of the netlist at both gmins."""
    return retention_verdict(cell, corner, retention_runs(cell, corner, dut, folder))


def retention_failures(cell, corner: str, dut: "Lb.Dut", folder: Path) -> list[str]:
    """Stored values the latch lost (Q not within the rail margin of them) after the hold."""
    return [f"{cell.name} {corner}: stored {s}, Q = {level} after {_latch_spec()['hold']} s"
            for s, level in retention_levels(cell, corner, dut, folder).items() if level != s]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    print(write(Path(argv[0]) if argv else None))
    return 0
