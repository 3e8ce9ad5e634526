"""Liberty view: NLDM characterisation of each cell at the spec's corners, and the .lib writer.

One ngspice session per cell and corner holds every vector: one copy of the cell per
(input slew, output load) point of the cell's index, each with its own supply source (so its
supply energy is its own), its own ideal ramp on the input pin and a capacitor on the output
pin, plus one copy held at each input state for leakage (read at t = 0, the DC operating
point). Ramps are linear and full swing: a 20-80 % slew s takes s / (upper - lower) from rail
to rail. Step control: spec `liberty` (max_step, chgtol, trtol), KLU solver.

The load index is the spec's `index_load` (per unit drive) times the cell's drive, read from its
kit-style name (lib__func_drive: es_sc_hd__inv_4 -> 4), so a strong cell is characterised, and
limited by max_capacitance, over its own range; each drive has its own table templates.

Figures, at the cell's pins, with the kit's thresholds (spec `characterisation`):
  cell_rise / cell_fall            50 % input to 50 % output, named by the output edge
  rise_transition / fall_transition 20-80 % of the output edge (divided by slew_derate)
  rise_capacitance / fall_capacitance  charge into the input pin over its whole edge window /
                                   VDD, at the spec's pin_cap index position (Miller charge of the switching
                                   output included; the two are equal by charge conservation);
                                   capacitance is their mean
  leakage_power per input state    VDD x current drawn from VPWR (VPB tied to it)
  rise_power / fall_power          energy from VPWR over the output edge minus C V^2 / 2 (the
                                   switching energy a tool adds per toggle), as the kit's tables
                                   are written: a falling output draws almost nothing from VPWR,
                                   so fall_power is near -C V^2 / 2 at heavy loads, in the kit's
                                   files as in ours (tests/test_power_convention.py reads both)

The committed-vs-regenerated comparison (`compare`) reads every attribute of both files: the
characterised figures within `characterisation.liberty_match`, everything else (units,
thresholds, conditions, limits, functions, pins, arcs, templates, indexes) exactly.

    python -m etchsizer liberty             # characterise, write views/*.lib
"""
from __future__ import annotations

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import cells as C
from ..layout import stick as L
from ..sim import ngspice as sim
from .. import spec as S
from ..progress import Progress

BUILD = S.build_dir() / "views" / "liberty"

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
PIN_CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")


class LibertyError(S.EtchError, RuntimeError):
    """A cell this characteriser cannot handle, or a Liberty file that does not read back."""


# --------------------------------------------------------------------------- the netlist
@dataclass(frozen=True)
class Dut:
    netlist: Path
    subckt: str
    ports: tuple
    source: str                      # "extracted" or "schematic"


def dut(cell, folder: Path, source: str = "extracted") -> Dut:
    """The netlist the cell is characterised from: the RC extraction of its layout, or the
    schematic (pre-layout, for comparison only)."""
    from ..signoff import extract
    folder = Path(folder)
    if source == "schematic":
        from ..schematic import netlist
        rcx = extract.read_rcx(netlist.write(cell, folder / f"{cell.name}.schematic.spice"), cell.name)
    elif source == "extracted":
        rcx = extract.extract_cell(cell, folder)
    else:
        raise LibertyError(f"unknown netlist source '{source}'")
    return Dut(Path(rcx.path), rcx.subckt, tuple(rcx.ports), source)


# --------------------------------------------------------------------------- the arc
@dataclass(frozen=True)
class Arc:
    pin_in: str
    pin_out: str
    inverting: bool


def arc(cell) -> Arc:
    """The one timing arc of a single-input, single-output combinational cell."""
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise LibertyError(f"{cell.name}: only one-input one-output cells are characterised so far")
    pin_in, pin_out = cell.inputs[0], cell.outputs[0]
    low, high = (evaluate(cell.logic[pin_out], {pin_in: v}) for v in (0, 1))
    if low == high:
        raise LibertyError(f"{cell.name}: {pin_out} does not depend on {pin_in}")
    return Arc(pin_in, pin_out, inverting=bool(low))


def evaluate(expr: str, values: dict) -> int:
    """Value of a cell's Verilog output expression for 0/1 inputs."""
    from ..cell import logic_value
    return logic_value(expr, values)


def liberty_function(expr: str) -> str:
    """Liberty spelling of a Verilog expression of ~ & | ^ (only the negation differs)."""
    return "(" + expr.replace("~", "!") + ")"


# --------------------------------------------------------------------------- the deck
def _ch() -> dict:
    return S.spec()["characterisation"]


def _lib() -> dict:
    return S.spec()["liberty"]


def full_ramp(slew: float) -> float:
    """Rail-to-rail time of a linear ramp whose lower-upper threshold time is `slew`."""
    ch = _ch()
    return slew * ch["slew_derate"] / (ch["slew_upper"] - ch["slew_lower"])


def edge_times() -> dict:
    """Input edges (ns): rise at `settle`, fall one window later; stop one window after that."""
    w = _lib()["window"]
    settle = _lib()["settle"]
    return {"rise": settle, "fall": settle + w, "stop": settle + 2 * w}


def drive(cell) -> int:
    """The drive of a kit-style cell name lib__func_drive (es_sc_hd__inv_4 -> 4)."""
    name = getattr(cell, "name", cell)
    tail = name.rsplit("__", 1)[-1].rsplit("_", 1)
    if len(tail) != 2 or not tail[1].isdigit() or int(tail[1]) < 1:
        raise LibertyError(f"{name}: no drive in the name (lib__func_drive, e.g. inv_4)")
    return int(tail[1])


def index_slew() -> list:
    return list(_ch()["index_slew"])


def index_load(cell) -> list:
    """Output loads (pF) of the cell's tables: the spec's unit-drive index times its drive."""
    return [round(c * drive(cell), 12) for c in _ch()["index_load"]]


def max_capacitance(cell) -> float:
    return max(index_load(cell))


def template_names(cell) -> tuple:
    """(delay, power) template names of the cell's index, named by its drive."""
    d = drive(cell)
    return f"delay_drive{d}", f"power_drive{d}"


def _points(cell):
    return [(i, j, s, c) for i, s in enumerate(index_slew()) for j, c in enumerate(index_load(cell))]


def _connect(dut: Dut, nets: dict) -> str:
    return " ".join(nets[p.upper()] for p in dut.ports)


def _nets(dut: Dut, a: str, pin_in: str, y: str, pin_out: str, vdd: str) -> dict:
    sup = S.spec()["library"]["supplies"]
    nets = {sup["power"]: vdd, sup["nwell"]: vdd, sup["ground"]: "0", sup["pwell"]: "0",
            pin_in: a, pin_out: y}
    nets = {k.upper(): v for k, v in nets.items()}
    if set(nets) != {p.upper() for p in dut.ports}:
        raise LibertyError(f"{dut.subckt} ports {dut.ports} are not {sorted(nets)}")
    return nets


def deck(cell, corner: str, dut: Dut) -> str:
    a = arc(cell)
    vdd = sim.supply(corner)
    t = edge_times()
    n = sim.num
    lines = [f"* Liberty characterisation of {dut.subckt} ({dut.source}) at {corner}",
             sim.corner_header(corner),
             f".include {Path(dut.netlist).resolve()}",
             f".option klu gmin={n(_lib()['gmin'])} chgtol={n(_lib()['chgtol'])} trtol={n(_lib()['trtol'])}"]
    for i, j, slew, load in _points(cell):
        k = f"{i}_{j}"
        ramp = full_ramp(slew)
        pwl = (f"0 0 {n(t['rise'])}n 0 {n(t['rise'] + ramp)}n {n(vdd)} "
               f"{n(t['fall'])}n {n(vdd)} {n(t['fall'] + ramp)}n 0")
        lines += [f"vdd_{k} vdd_{k} 0 {n(vdd)}",
                  f"va_{k} a_{k} 0 pwl({pwl})",
                  f"x_{k} {_connect(dut, _nets(dut, f'a_{k}', a.pin_in, f'y_{k}', a.pin_out, f'vdd_{k}'))} {dut.subckt}",
                  f"cl_{k} y_{k} 0 {n(load)}p"]
        lines += _measures(k, vdd, a.inverting, t)
    for v in (0, 1):            # the two input states; read at t = 0, the DC operating point
        nets = _nets(dut, f"a_lk{v}", a.pin_in, f"y_lk{v}", a.pin_out, f"vdd_lk{v}")
        lines += [f"vdd_lk{v} vdd_lk{v} 0 {n(vdd)}", f"va_lk{v} a_lk{v} 0 {n(v * vdd)}",
                  f"x_lk{v} {_connect(dut, nets)} {dut.subckt}",
                  f".meas tran il_{v} find i(vdd_lk{v}) at=0"]
    lines += [f".tran {n(_lib()['max_step'])}n {n(t['stop'])}n",
              ".end"]
    return "\n".join(lines) + "\n"


def _measures(k: str, vdd: float, inverting: bool, t: dict) -> list[str]:
    ch = _ch()
    n = sim.num
    mid, lo, hi = (n(ch[key] * vdd) for key in ("delay_threshold", "slew_lower", "slew_upper"))
    out_edge = {"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"}
    windows = {"rise": (t["rise"], t["fall"]), "fall": (t["fall"], t["stop"])}
    lines = []
    for edge_in, edge_out in out_edge.items():
        begin, end = (n(v) for v in windows[edge_in])
        lines += [f".meas tran d{edge_out[0]}_{k} trig v(a_{k}) val={mid} {edge_in}=1 "
                  f"targ v(y_{k}) val={mid} {edge_out}=1",
                  f".meas tran q{edge_in[0]}_{k} integ i(va_{k}) from={begin}n to={end}n",
                  f".meas tran e{edge_out[0]}_{k} integ i(vdd_{k}) from={begin}n to={end}n"]
    lines += [f".meas tran tr_{k} trig v(y_{k}) val={lo} rise=1 targ v(y_{k}) val={hi} rise=1",
              f".meas tran tf_{k} trig v(y_{k}) val={hi} fall=1 targ v(y_{k}) val={lo} fall=1"]
    return lines


# --------------------------------------------------------------------------- figures
@dataclass
class CellFigures:
    cell: str
    corner: str
    source: str
    area: float
    function: str
    arc: Arc
    tables: dict                     # table name -> [[value per load] per slew], ns or pJ
    rise_capacitance: float          # pF
    fall_capacitance: float
    leakage: dict                    # input value (0/1) -> nW
    seconds: float = 0.0

    @property
    def capacitance(self) -> float:
        return (self.rise_capacitance + self.fall_capacitance) / 2

    @property
    def cell_leakage_power(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage)


def figures(cell, corner: str, measures: dict, source: str) -> CellFigures:
    """Measures (SI, ngspice signs) -> Liberty units: ns, pF, nW, pJ."""
    ch = _ch()
    vdd = sim.supply(corner)
    loads = index_load(cell)
    grid = lambda f: [[f(i, j, c) for j, c in enumerate(loads)] for i in range(len(index_slew()))]
    m = lambda key, i, j: measures[f"{key}_{i}_{j}"]
    half_cv2 = lambda c: 0.5 * c * vdd * vdd                      # pF V^2 = pJ
    tables = {
        "cell_rise": grid(lambda i, j, c: m("dr", i, j) * 1e9),
        "cell_fall": grid(lambda i, j, c: m("df", i, j) * 1e9),
        "rise_transition": grid(lambda i, j, c: m("tr", i, j) * 1e9 / ch["slew_derate"]),
        "fall_transition": grid(lambda i, j, c: m("tf", i, j) * 1e9 / ch["slew_derate"]),
        # Supply current flows out of the source's + terminal: ngspice reports it negative.
        "rise_power": grid(lambda i, j, c: -m("er", i, j) * vdd * 1e12 - half_cv2(c)),
        "fall_power": grid(lambda i, j, c: -m("ef", i, j) * vdd * 1e12 - half_cv2(c)),
    }
    ci, cj = pin_cap_point()
    a = arc(cell)
    return CellFigures(
        cell=cell.name, corner=corner, source=source,
        area=round(L.cell_width(cell) * S.spec()["template"]["row_height"], 6),
        function=liberty_function(cell.logic[a.pin_out]), arc=a, tables=tables,
        rise_capacitance=-m("qr", ci, cj) / vdd * 1e12,
        fall_capacitance=m("qf", ci, cj) / vdd * 1e12,
        leakage={0: -measures["il_0"] * vdd * 1e9, 1: -measures["il_1"] * vdd * 1e9})


def pin_cap_point() -> tuple:
    """(slew, load) index position where the input capacitance is read: the same position for
    every drive, so the output edge whose Miller charge it includes is alike."""
    return index_position(_lib()["pin_cap"], "liberty.pin_cap")


def index_position(point: dict, what: str) -> tuple:
    """{slew_index, load_index} of the spec, checked against the index (every drive's index
    has the same length)."""
    i, j = point.get("slew_index"), point.get("load_index")
    if not (isinstance(i, int) and isinstance(j, int)
            and 0 <= i < len(index_slew()) and 0 <= j < len(_ch()["index_load"])):
        raise LibertyError(f"{what} {point} must be a position (slew_index, load_index) of the index")
    return i, j


def _sanity(f: CellFigures) -> None:
    # Delays may be negative (a slow input ramp crosses the switching point before 50 %).
    bad = [name for name in TABLES[2:] for row in f.tables[name] for v in row if not v > 0]
    bad += [name for name in TABLES[:2] for row in f.tables[name] for v in row if not math.isfinite(v)]
    bad += [k for k in ("rise_capacitance", "fall_capacitance") if not getattr(f, k) > 0]
    bad += [f"leakage {k}" for k, v in f.leakage.items() if not v > 0]
    if bad:
        raise LibertyError(f"{f.cell} at {f.corner}: non-positive figures in {sorted(set(bad))}")


def characterise(cell, corner: str, dut_: Dut | None = None, folder: Path | None = None,
                 source: str = "extracted") -> CellFigures:
    folder = Path(folder or BUILD / corner / cell.name)
    dut_ = dut_ or dut(cell, BUILD / "netlists" / cell.name, source)
    if cell.sequential:
        from . import sequential
        return sequential.characterise(cell, corner, dut_, folder)
    result = sim.run(deck(cell, corner, dut_), folder, name="char")
    f = figures(cell, corner, result.measures, dut_.source)
    f.seconds = result.seconds
    _sanity(f)
    return f


def workers() -> int:
    """ngspice sessions at once: the spec's `liberty.jobs`, no more than the cores this process
    may run on."""
    return max(1, min(int(_lib()["jobs"]), len(os.sched_getaffinity(0))))


def characterise_all(cells=None, corners=None, source: str = "extracted",
                     folder: Path = BUILD) -> dict:
    """corner -> [CellFigures or LatchFigures]; netlists first (one each), then `workers()` sessions at
    once, the latches (the longest) first."""
    cells = list(cells or C.timed_cells())
    corners = list(corners or S.spec()["corners"])
    folder = Path(folder)
    progress = Progress("liberty")
    duts = {c.name: dut(c, folder / "netlists" / c.name, source) for c in cells}
    jobs = sorted(((c, k) for k in corners for c in cells), key=lambda job: not job[0].sequential)
    run = lambda job: progress.step(f"{job[0].name} at {job[1]}", characterise, job[0], job[1],
                                    duts[job[0].name], folder / job[1] / job[0].name)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        done = list(pool.map(run, jobs))
    out = {k: [] for k in corners}
    for (c, k), f in zip(jobs, done):
        out[k].append(f)
    return out


# --------------------------------------------------------------------------- writing
def library_name(corner: str) -> str:
    """es_sc_hd__tt_025C_1v80: the kit's corner name with our library name."""
    kit_name = S.corner(corner)["kit_liberty"]
    kit_lib = S.kit()["kit_lib"]
    if not kit_name.startswith(kit_lib + "__"):
        raise LibertyError(f"corner {corner}: kit_liberty {kit_name} does not start with {kit_lib}__")
    return S.spec()["library"]["cell_prefix"] + kit_name[len(kit_lib) + 2:]


def view_path(corner: str) -> Path:
    views = S.spec()["views"]
    lib = S.spec()["library"]["name"]
    name = views["liberty"]["file"].format(lib=lib, corner=library_name(corner)[len(lib) + 2:])
    return S.REPO / views["dir"] / name


def fmt(v: float) -> str:
    return f"{v:.7g}"


def _row(values) -> str:
    return "\"" + ", ".join(fmt(v) for v in values) + "\""


def _table(name: str, template: str, rows: list, loads: list, indent: str) -> list[str]:
    body = f", \\\n{indent}        ".join(_row(r) for r in rows)
    return [f"{indent}{name} (\"{template}\") {{",
            f"{indent}    index_1({_row(index_slew())});",
            f"{indent}    index_2({_row(loads)});",
            f"{indent}    values({body});",
            f"{indent}}}"]


def header(corner: str, cells=(), latches: bool = False) -> list[str]:
    """The library's attributes, one pair of templates per drive among `cells`, and the
    sequential templates when the library holds latches."""
    ch = _ch()
    c = S.corner(corner)
    sup = S.spec()["library"]["supplies"]
    op = library_name(corner)[len(S.spec()["library"]["cell_prefix"]):]
    pct = lambda key: fmt(ch[key] * 100)
    lines = [f"library (\"{library_name(corner)}\") {{",
             "    technology (\"cmos\");",
             "    delay_model : \"table_lookup\";",
             "    time_unit : \"1ns\";",
             "    voltage_unit : \"1V\";",
             "    current_unit : \"1mA\";",
             "    leakage_power_unit : \"1nW\";",
             "    pulling_resistance_unit : \"1kohm\";",
             "    capacitive_load_unit (1, \"pf\");",
             f"    nom_process : 1;",
             f"    nom_temperature : {fmt(c['temp'])};",
             f"    nom_voltage : {fmt(c['vdd'])};",
             f"    operating_conditions (\"{op}\") {{",
             "        process : 1;",
             f"        temperature : {fmt(c['temp'])};",
             f"        voltage : {fmt(c['vdd'])};",
             "    }",
             f"    default_operating_conditions : \"{op}\";",
             f"    input_threshold_pct_rise : {pct('delay_threshold')};",
             f"    input_threshold_pct_fall : {pct('delay_threshold')};",
             f"    output_threshold_pct_rise : {pct('delay_threshold')};",
             f"    output_threshold_pct_fall : {pct('delay_threshold')};",
             f"    slew_lower_threshold_pct_rise : {pct('slew_lower')};",
             f"    slew_lower_threshold_pct_fall : {pct('slew_lower')};",
             f"    slew_upper_threshold_pct_rise : {pct('slew_upper')};",
             f"    slew_upper_threshold_pct_fall : {pct('slew_upper')};",
             f"    slew_derate_from_library : {fmt(ch['slew_derate'])};",
             f"    default_max_transition : {fmt(max(ch['index_slew']))};"]
    for role in ("power", "nwell"):
        lines.append(f"    voltage_map (\"{sup[role]}\", {fmt(c['vdd'])});")
    for role in ("ground", "pwell"):
        lines.append(f"    voltage_map (\"{sup[role]}\", 0);")
    by_drive = {drive(c): c for c in cells}
    for d in sorted(by_drive):
        lines += templates(by_drive[d])
    if latches:
        from . import sequential
        lines += sequential.templates()
    return lines


def templates(cell) -> list[str]:
    # Delay tables index the input pin's net transition; power tables (OpenSTA refuses the other
    # name there) the input transition time.
    delay, power = template_names(cell)
    lines = []
    for name, kind, slew_axis in ((delay, "lu_table_template", "input_net_transition"),
                                  (power, "power_lut_template", "input_transition_time")):
        lines += [f"    {kind} (\"{name}\") {{",
                  f"        variable_1 : {slew_axis};",
                  "        variable_2 : total_output_net_capacitance;",
                  f"        index_1({_row(index_slew())});",
                  f"        index_2({_row(index_load(cell))});",
                  "    }"]
    return lines


def pg_pins(i: str) -> list[str]:
    """The cell's power and ground pins, each well tied to its rail's pin."""
    sup = S.spec()["library"]["supplies"]
    pg = (("power", "primary_power", "nwell"), ("ground", "primary_ground", "pwell"),
          ("nwell", "nwell", None), ("pwell", "pwell", None))
    lines = []
    for role, pg_type, bias in pg:
        lines += [f"{i}    pg_pin (\"{sup[role]}\") {{", f"{i}        pg_type : {pg_type};",
                  f"{i}        voltage_name : \"{sup[role]}\";"]
        if bias:
            lines.append(f"{i}        related_bias_pin : \"{sup[bias]}\";")
        else:
            lines.append(f"{i}        physical_connection : device_layer;")
        lines.append(f"{i}    }}")
    return lines


def cell_group(f: CellFigures) -> list[str]:
    ch = _ch()
    loads = index_load(f.cell)
    delay_template, power_template = template_names(f.cell)
    sup = S.spec()["library"]["supplies"]
    a = f.arc
    i = "    "
    lines = [f"{i}cell (\"{f.cell}\") {{",
             f"{i}    area : {fmt(f.area)};",
             f"{i}    cell_footprint : \"{f.cell.rsplit('_', 1)[0]}\";",
             f"{i}    cell_leakage_power : {fmt(f.cell_leakage_power)};"]
    for value in (1, 0):
        when = a.pin_in if value else f"!{a.pin_in}"
        lines += [f"{i}    leakage_power () {{", f"{i}        value : {fmt(f.leakage[value])};",
                  f"{i}        when : \"{when}\";", f"{i}    }}"]
    lines += pg_pins(i)
    related = [f"{i}        related_power_pin : \"{sup['power']}\";",
               f"{i}        related_ground_pin : \"{sup['ground']}\";"]
    lines += [f"{i}    pin (\"{a.pin_in}\") {{", f"{i}        direction : input;",
              f"{i}        capacitance : {fmt(f.capacitance)};",
              f"{i}        rise_capacitance : {fmt(f.rise_capacitance)};",
              f"{i}        fall_capacitance : {fmt(f.fall_capacitance)};",
              f"{i}        max_transition : {fmt(max(ch['index_slew']))};", *related, f"{i}    }}"]
    lines += [f"{i}    pin (\"{a.pin_out}\") {{", f"{i}        direction : output;",
              f"{i}        function : \"{f.function}\";",
              f"{i}        max_capacitance : {fmt(max_capacitance(f.cell))};", *related,
              f"{i}        timing () {{", f"{i}            related_pin : \"{a.pin_in}\";",
              f"{i}            timing_sense : {'negative_unate' if a.inverting else 'positive_unate'};",
              f"{i}            timing_type : combinational;"]
    for name in TABLES:
        lines += _table(name, delay_template, f.tables[name], loads, i * 3)
    lines += [f"{i}        }}", f"{i}        internal_power () {{",
              f"{i}            related_pin : \"{a.pin_in}\";"]
    for name in POWER_TABLES:
        lines += _table(name, power_template, f.tables[name], loads, i * 3)
    lines += [f"{i}        }}", f"{i}    }}", f"{i}}}"]
    return lines


def render(corner: str, figs: list) -> str:
    from . import sequential
    lines = header(corner, [f.cell for f in figs], latches=any(isinstance(f, sequential.LatchFigures) for f in figs))
    for f in figs:
        if f.source != "extracted":
            lines.append(f"    /* {f.cell}: characterised from the {f.source} netlist */")
        lines += sequential.cell_group(f) if isinstance(f, sequential.LatchFigures) else cell_group(f)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_all(figs_by_corner: dict, folder: Path | None = None) -> list[Path]:
    out = []
    for corner, figs in figs_by_corner.items():
        path = view_path(corner) if folder is None else Path(folder) / view_path(corner).name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(render(corner, figs))
        out.append(path)
    return out


# --------------------------------------------------------------------------- reading back
def _parse(text: str):
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(text)
    except Exception as err:          # the parser raises its grammar library's own errors
        raise LibertyError(f"Liberty text does not parse: {str(err).splitlines()[0][:200]}") from None


def _name(arg) -> str:
    return str(getattr(arg, "value", arg))


def read(text: str) -> dict:
    """Every figure of a Liberty file as {key tuple: float}: (cell, entry[, when][, i, j])."""
    lib = _parse(text)
    out = {}
    for cell in lib.get_groups("cell"):
        name = _name(cell.args[0])
        for key in ("area", "cell_leakage_power"):
            out[(name, key)] = float(cell[key])
        for lk in cell.get_groups("leakage_power"):
            out[(name, "leakage_power", _name(lk["when"]))] = float(lk["value"])
        for pin in cell.get_groups("pin"):
            for key in PIN_CAPS:
                if pin[key] is not None:
                    out[(name, _name(pin.args[0]), key)] = float(pin[key])
    for key, table in _tables(lib).items():
        for i, row in enumerate(table.values):
            for j, v in enumerate(row):
                out[(*key, i, j)] = v
    if not out:
        raise LibertyError("Liberty text holds no cell figures")
    return out


@dataclass(frozen=True)
class Table:
    index_1: tuple               # input transitions, ns
    index_2: tuple               # output loads, pF
    values: tuple                # one row per index_1 entry


def tables(text: str) -> dict:
    """(cell, pin, table name) -> Table, over the index the file states for it: the table's
    own index_1 / index_2, else its template's (as a timer reads them)."""
    return _tables(_parse(text))


def _tables(lib) -> dict:
    templates_ = {_name(t.args[0]): t for kind in ("lu_table_template", "power_lut_template")
                  for t in lib.get_groups(kind)}
    out = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in (*pin.get_groups("timing"), *pin.get_groups("internal_power")):
                tell = group_tag(pin, group)
                for t in group.groups:
                    name = t.group_name if tell is None else f"{tell}:{t.group_name}"
                    key = (_name(cell.args[0]), _name(pin.args[0]), name)
                    template = templates_.get(_name(t.args[0])) if t.args else None
                    axes = [_axis(t, template, ax, key) for ax in ("index_1", "index_2")]
                    axes = [ax for ax in axes if ax is not None]
                    values = tuple(tuple(float(v) for v in row) for row in t.get_array("values"))
                    if len(axes) == 1 and len(values) == 1:          # one row over index_1
                        shape = (len(values[0]),)
                    else:
                        shape = (len(values), len(values[0]))
                    if shape != tuple(len(ax) for ax in axes):
                        raise LibertyError(f"{key}: values are not {' x '.join(str(len(ax)) for ax in axes)}")
                    out[key] = Table(axes[0], axes[1] if len(axes) > 1 else (), values)
    return out


CONSTRAINT_TIMING = ("setup_", "hold_", "min_pulse_width", "recovery_", "removal_")


def group_tag(pin, group) -> str | None:
    """What tells a pin's timing (or internal_power) group apart from the pin's others of its kind:
    None when it is the only one; else its timing_type for a constraint, or its related pin. A
    table is keyed by its name behind this tag ("GATE:cell_rise", "setup_falling:rise_constraint")."""
    kind = group.group_name
    if len(pin.get_groups(kind)) == 1:
        return None
    timing_type = _name(group["timing_type"]) if group["timing_type"] is not None else ""
    if timing_type.startswith(CONSTRAINT_TIMING):
        return timing_type
    return _name(group["related_pin"])


def _axis(table, template, name: str, key: tuple) -> tuple | None:
    """A table's index, from the table or its template; index_2 may be absent (a one-variable
    table), index_1 may not."""
    for source in (table, template):
        if source is not None and source[name] is not None:
            return tuple(float(v) for v in source.get_array(name).ravel())
    if name == "index_1":
        raise LibertyError(f"{key}: no {name} in the table or its template")
    return None


def entries(text: str) -> dict:
    """Every attribute of a Liberty text as {path: value}. A path names each group on the way
    (its name and arguments, or for an unnamed group the attributes that tell it apart), then
    the attribute; a repeated attribute (voltage_map) is told apart by its first item. Tables
    are split into numbers (path ends "values", i, j); indexes are tuples of numbers."""
    lib = _parse(text)
    out = {("library",): tuple(_name(a) for a in lib.args)}
    _walk(lib, (), out)
    if len(out) == 1:
        raise LibertyError("Liberty text holds no attributes")
    return out


_TELLS_APART = ("when", "related_pin", "timing_type")


def _label(group) -> str:
    if group.args:
        return f"{group.group_name}({', '.join(_name(a) for a in group.args)})"
    tells = [f"{k}={_name(group[k])}" for k in _TELLS_APART if group[k] is not None]
    return f"{group.group_name}({', '.join(tells)})"


def _plain(value):
    if isinstance(value, (list, tuple)):
        return tuple(_plain(v) for v in value)
    if isinstance(value, (int, float)):
        return float(value)
    return _name(value)


def _unique(out: dict, key: tuple) -> tuple:
    n = 1
    while key in out:
        n += 1
        key = (*key[:-1], f"{key[-1]}#{n}")
    return key


def _walk(group, here: tuple, out: dict) -> None:
    repeated = {a.name for a in group.attributes
                if sum(b.name == a.name for b in group.attributes) > 1}
    for a in group.attributes:
        value = a.value
        name = a.name
        if name in repeated and isinstance(value, list) and len(value) > 1:
            name, value = f"{name}({_name(value[0])})", value[1:] if len(value) > 2 else value[1]
        key = _unique(out, (*here, name))
        if name == "values":
            for i, row in enumerate(group.get_array("values")):
                for j, v in enumerate(row):
                    out[(*key, i, j)] = float(v)
        elif name.startswith("index_"):
            out[key] = tuple(float(v) for v in group.get_array(name).ravel())
        else:
            out[key] = _plain(value)
    seen = set()
    for sub in group.groups:
        label = _label(sub)
        n = 1
        while (*here, label if n == 1 else f"{label}#{n}") in seen:
            n += 1
        path = (*here, label if n == 1 else f"{label}#{n}")
        seen.add(path)
        _walk(sub, path, out)


def figure_kind(key: tuple) -> str | None:
    """'time', 'energy', 'cap' or 'leakage' for a characterised figure of `entries`; None for
    every other attribute, which a regeneration must reproduce exactly."""
    if len(key) >= 4 and key[-3] == "values":
        table = key[-4].split("(")[0]
        return "time" if table in TABLES + CONSTRAINTS else "energy" if table in POWER_TABLES else None
    if key[-1] in PIN_CAPS:
        return "cap"
    if key[-1] == "cell_leakage_power" or (key[-1] == "value" and key[-2].startswith("leakage_power(")):
        return "leakage"
    return None


def abs_floor(kind: str, tol: dict) -> float:
    """The absolute part of a tolerance for a figure kind: ns for delays and transitions, pJ
    for internal energies (which cross zero); none for capacitance and leakage."""
    return {"time": tol["abs"], "energy": tol["abs_energy"]}.get(kind, 0.0)


def compare(committed: str, regenerated: str, tol: dict | None = None) -> list[str]:
    """Differences of `committed` from `regenerated`: a figure outside its tolerance (relative,
    or its absolute floor when larger), any other attribute not equal, or one in only one file."""
    return compare_entries(entries(committed), entries(regenerated), tol)


def show(key: tuple) -> str:
    return " / ".join(str(p) for p in key)


def compare_entries(a: dict, b: dict, tol: dict | None = None) -> list[str]:
    tol = tol or _ch()["liberty_match"]
    problems = [f"{show(k)}: only in the {'committed' if k in a else 'regenerated'} file"
                for k in sorted(set(a) ^ set(b), key=str)]
    for key in sorted(set(a) & set(b), key=str):
        kind = figure_kind(key)
        if kind is None:
            if a[key] != b[key]:
                problems.append(f"{show(key)}: committed {a[key]!r}, regenerated {b[key]!r}")
        elif not sim.within(a[key], b[key], tol["rel"], abs_floor(kind, tol)):
            problems.append(f"{show(key)}: committed {a[key]:.7g}, regenerated {b[key]:.7g}")
    return problems


def interpolate(table: Table, slew: float, load: float) -> float:
    """Bilinear interpolation (extrapolation at the edges) of a table over its own index, as a
    timer does."""
    xs, ys, t = table.index_1, table.index_2, table.values
    i = _segment(xs, slew)
    j = _segment(ys, load)
    u = (slew - xs[i]) / (xs[i + 1] - xs[i])
    v = (load - ys[j]) / (ys[j + 1] - ys[j])
    return ((1 - u) * (1 - v) * t[i][j] + u * (1 - v) * t[i + 1][j]
            + (1 - u) * v * t[i][j + 1] + u * v * t[i + 1][j + 1])


def _segment(axis, x: float) -> int:
    for k in range(len(axis) - 2, -1, -1):
        if x >= axis[k]:
            return k
    return 0


def table_of(text: str, cell: str, pin: str, name: str) -> list:
    """One table of a Liberty text as rows per slew."""
    return table_of_figs(read(text), cell, pin, name)


def table_of_figs(figs: dict, cell: str, pin: str, name: str) -> list:
    rows = {}
    for key, v in figs.items():
        if len(key) == 5 and key[:3] == (cell, pin, name):
            rows.setdefault(key[3], {})[key[4]] = v
    if not rows:
        raise LibertyError(f"no {name} table for {cell} pin {pin}")
    return [[rows[i][j] for j in sorted(rows[i])] for i in sorted(rows)]


# --------------------------------------------------------------------------- command line
def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    source = "schematic" if "--schematic" in argv else "extracted"
    start = time.perf_counter()
    figs = characterise_all(source=source)
    paths = write_all(figs)
    for p in paths:                      # every file written must read back
        read(p.read_text())
        tables(p.read_text())
    for corner, fl in figs.items():
        for f in fl:
            caps = {pin: (c["rise_capacitance"] + c["fall_capacitance"]) / 2 for pin, c in f.caps.items()} \
                if hasattr(f, "caps") else {f.arc.pin_in: f.capacitance}
            shown = " ".join(f"C({pin})={c * 1e3:.3f} fF" for pin, c in caps.items())
            print(f"{f.cell:18} {corner:7} {f.source:9} {shown} "
                  f"leak={f.cell_leakage_power:.4g} nW  ngspice {f.seconds:.1f} s")
    for p in paths:
        print(p)
    print(f"etchsizer.views.liberty: {time.perf_counter() - start:.1f} s wall")
    return 0
