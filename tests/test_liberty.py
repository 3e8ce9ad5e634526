"""Liberty view: committed figures vs regenerated ones (every attribute, not only the tables),
the index and limits per drive, and every entry type against an independent plain ngspice deck
written here (not the characteriser's deck), tightly enough to catch a factor of 2, a swapped
edge or state, the table's min or max in place of a value, and another corner's figure.
"""
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

import plain_ngspice

from etchsizer import cells as C
from etchsizer.views import liberty as Lb
from etchsizer.sim import models
from etchsizer.sim import ngspice as sim          # within(): the one tolerance rule
from etchsizer import spec as S

CORNERS = sorted(S.spec()["corners"])
CH = S.spec()["characterisation"]
TOL = CH["indep_match"]
FUNCS = sorted(c.func for c in C.combinational_cells())


@pytest.fixture(scope="module")
def committed():
    return {k: Lb.view_path(k).read_text() for k in CORNERS}


@pytest.fixture(scope="module")
def figs(committed):
    return {k: Lb.read(t) for k, t in committed.items()}


@pytest.fixture(scope="module")
def regenerated(liberty_regenerated):
    return liberty_regenerated


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty_duts")
    return {c.name: Lb.dut(c, folder / c.name) for c in C.combinational_cells()}


# --------------------------------------------------------------------------- regeneration
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_within_tolerance_of_regenerated(committed, regenerated, corner):
    assert Lb.compare(committed[corner], regenerated[0][corner]) == []


def test_committed_and_regenerated_come_from_extraction(committed, regenerated):
    for corner, text in committed.items():
        assert "characterised from the" not in text, corner
        assert all(f.source == "extracted" for f in regenerated[1][corner])


def test_liberty_reads_back_every_cell_and_entry(figs):
    for corner in CORNERS:
        for cell in C.combinational_cells():
            a = Lb.arc(cell)
            for name in (*Lb.TABLES, *Lb.POWER_TABLES):
                assert (cell.name, a.pin_out, name, 0, 0) in figs[corner]
            for key in Lb.PIN_CAPS:
                assert (cell.name, a.pin_in, key) in figs[corner]
            assert {(cell.name, "leakage_power", w) for w in (a.pin_in, f"!{a.pin_in}")} <= set(figs[corner])


# --------------------------------------------------------------------------- compare: every attribute
def _edit(text: str, pattern: str, change, anchors: tuple = ()) -> str:
    """`text` with group 1 of the first match of `pattern` after each anchor in turn changed by
    `change` (old text -> new text)."""
    at = 0
    for anchor in anchors:
        at = text.index(anchor, at)
    m = re.compile(pattern).search(text, at)
    assert m, f"no {pattern} after {anchors}"
    return text[:m.start(1)] + change(m.group(1)) + text[m.end(1):]


INV1, INV4 = (f'cell ("{S.cell_name(f)}")' for f in ("inv_1", "inv_4"))
NUM = r"([-\d.eE+]+)"
times10 = lambda v: Lb.fmt(float(v) * 10)
plus1 = lambda v: Lb.fmt(float(v) + 1)
to = lambda new: (lambda old: new)
# (what, pattern whose group 1 is edited, the edit, anchors to pass first, a word the report must name)
EDITS = [
    ("library name", r'library \("(\w+)"\)', to("es_sc_hd__ss_100C_1v60"), (), "library"),
    ("time unit", r'time_unit : "(\w+)"', to("1ps"), (), "time_unit"),
    ("voltage unit", r'voltage_unit : "(\w+)"', to("1mV"), (), "voltage_unit"),
    ("current unit", r'current_unit : "(\w+)"', to("1uA"), (), "current_unit"),
    ("leakage power unit", r'leakage_power_unit : "(\w+)"', to("1pW"), (), "leakage_power_unit"),
    ("capacitive load unit", r'capacitive_load_unit \(1, "(\w+)"\)', to("ff"), (), "capacitive_load_unit"),
    ("pulling resistance unit", r'pulling_resistance_unit : "(\w+)"', to("1ohm"), (), "pulling_resistance_unit"),
    *[(f"{k} threshold {e}", rf"{k}_threshold_pct_{e} : {NUM};", to(new), (), f"{k}_threshold_pct_{e}")
      for k, new in (("input", "40"), ("output", "60"), ("slew_lower", "10"), ("slew_upper", "90"))
      for e in ("rise", "fall")],
    ("slew derate", rf"slew_derate_from_library : {NUM};", to("0.6"), (), "slew_derate_from_library"),
    ("nominal process", rf"nom_process : {NUM};", plus1, (), "nom_process"),
    ("nominal temperature", rf"nom_temperature : {NUM};", plus1, (), "nom_temperature"),
    ("nominal voltage 1.6", rf"nom_voltage : {NUM};", to("1.6"), (), "nom_voltage"),
    ("operating voltage 1.6", rf"voltage : {NUM};", to("1.6"), ("operating_conditions",), "voltage"),
    ("operating temperature", rf"temperature : {NUM};", plus1, ("operating_conditions",), "temperature"),
    ("operating process", rf"process : {NUM};", plus1, ("operating_conditions",), "process"),
    ("operating conditions name", r'operating_conditions \("(\w+)"\)', to("x_corner"), (), "operating_conditions"),
    ("default operating conditions", r'default_operating_conditions : "(\w+)"', to("x_corner"), (),
     "default_operating_conditions"),
    ("voltage map VPWR 1.6", rf'voltage_map \("VPWR", {NUM}\)', to("1.6"), (), "voltage_map(VPWR)"),
    ("voltage map VGND", rf'voltage_map \("VGND", {NUM}\)', to("0.1"), (), "voltage_map(VGND)"),
    ("default max transition", rf"default_max_transition : {NUM};", times10, (), "default_max_transition"),
    ("max_transition x10", rf"max_transition : {NUM};", times10, (INV1,), "max_transition"),
    ("max_capacitance x10", rf"max_capacitance : {NUM};", times10, (INV1,), "max_capacitance"),
    ("inv_4 max_capacitance of inv_1", rf"max_capacitance : {NUM};", to(Lb.fmt(max(CH["index_load"]))), (INV4,),
     "max_capacitance"),
    ("function", r'function : "([^"]+)"', lambda f: f.replace("!", ""), (INV1,), "function"),
    ("pin direction", r"direction : (\w+);", to("output"), (INV1,), "direction"),
    ("timing type", r"timing_type : (\w+);", to("rising_edge"), (INV4,), "timing"),
    ("timing sense flipped", r"timing_sense : (\w+);", lambda v: v.replace("negative", "positive"), (INV1,),
     "timing_sense"),
    ("timing related pin", r'related_pin : "(\w+)"', to("Y"), (INV1, "timing ()"), "related_pin"),
    ("internal power related pin", r'related_pin : "(\w+)"', to("Y"), (INV1, "internal_power ()"), "related_pin"),
    ("related power pin", r'related_power_pin : "(\w+)"', to("VPB"), (INV1,), "related_power_pin"),
    ("related ground pin", r'related_ground_pin : "(\w+)"', to("VNB"), (INV4,), "related_ground_pin"),
    ("pg_pin type power", r"pg_type : (primary_power);", to("backup_power"), (INV1,), "pg_type"),
    ("pg_pin type nwell", r"pg_type : (nwell);", to("pwell"), (INV4,), "pg_type"),
    ("area", rf"area : {NUM};", lambda v: Lb.fmt(float(v) * 1.001), (INV1,), "area"),
    ("cell footprint", r'cell_footprint : "(\w+)"', to("es_sc_hd__buf"), (INV4,), "cell_footprint"),
    ("template axis", r"variable_1 : (\w+);", to("total_output_net_capacitance"), ("lu_table_template",),
     "variable_1"),
    ("template index_1", rf'index_1\("{NUM},', times10, ("lu_table_template",), "index_1"),
    ("template index_2", rf'index_2\("{NUM},', times10, ("power_lut_template",), "index_2"),
    ("table template name", r'cell_rise \("(\w+)"\)', to("delay_drive0"), (INV4,), "cell_rise"),
    ("table index_1", rf'index_1\("{NUM},', times10, (INV4, "fall_transition"), "index_1"),
    ("table index_2", rf'index_2\("{NUM},', times10, (INV4, "rise_power"), "index_2"),
    *[(what, pattern, change, (f'cell ("{S.cell_name(func)}")', *anchors), word)
      for what, func, pattern, change, anchors, word in (
          ("latch enable", "lat_p_1", r'enable : "([^"]+)"', to("!GATE"), ("latch (",), "enable"),
          ("latch data_in", "lat_n_1", r'data_in : "([^"]+)"', to("GATE_N"), ("latch (",), "data_in"),
          ("leakage state", "lat_p_1", r'when : "([^"]+)"', lambda w: w.replace("&Q", "&!Q"), (), "when"),
          ("clock-to-Q on the closing edge", "lat_p_1", r"timing_type : (rising_edge);", to("falling_edge"), (),
           "falling_edge"),
          ("setup on the opening edge", "lat_p_1", r"timing_type : (setup_falling);", to("setup_rising"), (),
           "setup_rising"),
          ("enable not a clock", "lat_n_1", r"clock : (true);", to("false"), (), "clock"),
          ("violation_delay_degrade_pct", "lat_n_1", rf"violation_delay_degrade_pct : {NUM};", to("20"), ("hold_",),
           "violation_delay_degrade_pct"),
          ("constraint value x1.02", "lat_p_1", rf'values\("{NUM},', lambda v: Lb.fmt(float(v) * 1.02),
           ("setup_", "rise_constraint"), "rise_constraint"),
          ("constraint index_2", "lat_n_1", rf'index_2\("{NUM},', times10, ("hold_", "fall_constraint"), "index_2"),
          ("pulse width value", "lat_n_1", rf'values\("{NUM},', lambda v: Lb.fmt(float(v) * 1.02),
           ("min_pulse_width",), "fall_constraint"))],
]


@pytest.mark.parametrize("what,pattern,change,anchors,word", EDITS, ids=[e[0] for e in EDITS])
def test_compare_reports_each_edited_attribute(committed, what, pattern, change, anchors, word):
    """Every attribute a user's tool reads: an edit of any one is a difference `compare` names
    (max_capacitance x10, max_transition x10, thresholds 10/90, voltage 1.6 and
    flipped timing_sense among them)."""
    good = committed["tt"]
    bad = _edit(good, pattern, change, anchors)
    assert bad != good
    problems = Lb.compare(bad, good)
    assert problems and any(word in p for p in problems), (what, problems)


def test_compare_names_a_missing_attribute(committed):
    text = committed["ss"]
    start = text.index("rise_capacitance", text.index(INV1))
    bad = text[:start] + text[text.index("\n", start) + 1:]
    assert any("rise_capacitance" in p and "only in the regenerated" in p for p in Lb.compare(bad, text))


def test_damaged_copy_with_a_delay_halved_is_caught(committed):
    text = committed["tt"]
    start = text.index("values(\"", text.index("cell_fall", text.index(INV4))) + len("values(\"")
    end = text.index(",", start)
    bad = text[:start] + Lb.fmt(float(text[start:end]) / 2) + text[end:]
    problems = Lb.compare(bad, text)
    assert len(problems) == 1 and "cell_fall" in problems[0], problems


def _figure_key(entries: dict, kind: str):
    return next(k for k in sorted(entries, key=str) if Lb.figure_kind(k) == kind)


@pytest.mark.parametrize("kind", ["time", "energy", "cap", "leakage"])
def test_compare_tolerance_cases_each_side(committed, kind):
    """liberty_match: just past the limit fails and just inside passes, above and below, where
    the relative part rules and (time, energy) where the absolute floor rules."""
    tol = CH["liberty_match"]
    floor = {"time": tol["abs"], "energy": tol["abs_energy"]}.get(kind, 0.0)
    entries = Lb.entries(committed["tt"])
    key = _figure_key(entries, kind)
    refs = [10 * floor / tol["rel"] if floor else 0.01]          # rel rules
    if floor:
        refs.append(floor / tol["rel"] / 10)                      # abs rules
    for ref in refs:
        limit = max(tol["rel"] * ref, floor)
        for sign in (1, -1):
            for past, fails in ((1.001, True), (0.999, False)):
                a, b = dict(entries), dict(entries)
                a[key], b[key] = ref + sign * limit * past, ref
                assert bool(Lb.compare_entries(a, b)) is fails, (kind, ref, sign, past)


# --------------------------------------------------------------------------- index and limits per drive
def test_drive_from_the_kit_style_name():
    assert Lb.drive("es_sc_hd__inv_4") == 4 and Lb.drive("es_sc_hd__inv_1") == 1
    for bad in ("es_sc_hd__inv", "es_sc_hd__inv_x", "es_sc_hd__inv_0"):
        with pytest.raises(Lb.LibertyError, match="drive"):
            Lb.drive(bad)


def _cell_body(text: str, cell) -> str:
    start = text.index(f'cell ("{cell.name}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


@pytest.mark.parametrize("corner", CORNERS)
def test_load_index_and_max_capacitance_scale_with_drive(committed, corner):
    """Each cell's tables and its max_capacitance span the spec's unit-drive loads times the drive
    its name states, so inv_4's limit is 4x inv_1's (not inv_1's); each
    table names a template of its drive, and the file holds that template pair."""
    text = committed[corner]
    tables = Lb.tables(text)
    limits = {}
    for cell in C.combinational_cells():
        d = int(cell.func.rsplit("_", 1)[1])
        want = [c * d for c in CH["index_load"]]
        body = _cell_body(text, cell)
        limits[d] = float(re.search(r"max_capacitance : ([-\d.eE+]+);", body).group(1))
        assert limits[d] == pytest.approx(max(want), rel=1e-9)
        mine = {entry: t for (name, _, entry), t in tables.items() if name == cell.name}
        assert set(mine) == {*Lb.TABLES, *Lb.POWER_TABLES}
        for entry, t in mine.items():
            assert t.index_2 == pytest.approx(want, rel=1e-9), (cell.name, entry)
            assert t.index_1 == pytest.approx(CH["index_slew"], rel=1e-9), (cell.name, entry)
        used = set(re.findall(r'^\s+(?:cell|rise|fall)_\w+ \("(\w+)"\) \{', body, re.M))
        assert used == {f"delay_drive{d}", f"power_drive{d}"}, used
        assert f'lu_table_template ("delay_drive{d}")' in text
        assert f'power_lut_template ("power_drive{d}")' in text
    assert limits[4] == pytest.approx(4 * limits[1], rel=1e-9) and limits[4] > limits[1]


# --------------------------------------------------------------------------- the independent deck
# Written here and run with plain ngspice (no etchsizer runner, no characteriser code): one deck
# per cell and corner holds one copy of the cell per check point, each behind its own supply and
# a 0 V sense source in series with its input pin, edges 10 ns apart (the characteriser's windows
# are 8 ns), crossing times by WHEN with differences taken in the deck, the default solver (the
# characteriser uses KLU) and a 1 ps step ceiling. Leakage and output levels from a DC sweep.
T_UP, T_DOWN, T_END = 1.0, 11.0, 21.0          # ns
TABLES = (*Lb.TABLES, *Lb.POWER_TABLES)
CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")
LEAKS = ("leakage_power(!A)", "leakage_power(A)", "cell_leakage_power")
ENTRIES = (*TABLES, *CAPS, *LEAKS)
KIND = {**{e: "time" for e in Lb.TABLES}, **{e: "energy" for e in Lb.POWER_TABLES},
        **{e: "cap" for e in CAPS}, **{e: "leakage" for e in LEAKS}}
OTHER_EDGE = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
              "rise_capacitance": "fall_capacitance", "leakage_power(A)": "leakage_power(!A)"}
OTHER_EDGE.update({v: k for k, v in OTHER_EDGE.items()})


def check_points() -> list:
    """The table's four corners and its middle point, as (slew position, load position)."""
    last_i, last_j = len(CH["index_slew"]) - 1, len(CH["index_load"]) - 1
    return [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j), (last_i // 2, (last_j + 1) // 2)]


def points(entry: str) -> list:
    """Where an entry is checked: table entries at the check points; the pin capacitances at the
    spec's pin_cap position (the only one the file reports); leakage at DC (None)."""
    if entry in TABLES:
        return check_points()
    if entry in CAPS:
        pc = S.spec()["liberty"]["pin_cap"]
        return [(pc["slew_index"], pc["load_index"])]
    return [None]


def _header(corner: str) -> str:
    lib, section = models.library(corner)
    return f".lib {lib} {section}\n.temp {S.corner(corner)['temp']}\n"


def _instance(dut, cell, k: str) -> str:
    """The cell's copy k: supplies on vp<k>/0, its input on pin<k>, its output on out<k>."""
    sup = S.spec()["library"]["supplies"]
    nets = {sup["power"]: f"vp{k}", sup["nwell"]: f"vp{k}", sup["ground"]: "0", sup["pwell"]: "0",
            cell.inputs[0]: f"pin{k}", cell.outputs[0]: f"out{k}"}
    nets = {p.upper(): n for p, n in nets.items()}
    return f"xdut{k} {' '.join(nets[p.upper()] for p in dut.ports)} {dut.subckt}"


def independent_dc(dut, cell, corner: str, folder) -> dict:
    """Leakage (nW) and output level (fraction of VDD) at each input state: two copies, input
    held low and high, read at the DC operating point of a dummy sweep."""
    vdd = S.corner(corner)["vdd"]
    lines = [f"* independent leakage of {dut.subckt} at {corner}", _header(corner),
             f".include {dut.netlist}", f".option gmin={S.spec()['liberty']['gmin']}",
             "vdummy dummy 0 0", "rdummy dummy 0 1"]
    for state in (0, 1):
        lines += [f"vp{state} vp{state} 0 {vdd}", f"vin{state} pin{state} 0 {state * vdd}",
                  _instance(dut, cell, str(state)),
                  f".meas dc i_{state} find i(vp{state}) at=0",
                  f".meas dc v_{state} find v(out{state}) at=0"]
    lines += [".dc vdummy 0 1 1", ".end", ""]
    m = plain_ngspice.run("\n".join(lines), folder, "leak")
    return {"leak": {s: -m[f"i_{s}"] * vdd * 1e9 for s in (0, 1)},
            "level": {s: m[f"v_{s}"] / vdd for s in (0, 1)}}


def independent_tran(dut, cell, corner: str, conditions: dict, inverting: bool, folder) -> dict:
    """{copy name: figures} for conditions {copy name: (input slew ns, load pF)}; figures named
    as the Liberty entries they check (ns, pF, pJ). `inverting` comes from the DC levels."""
    vdd = S.corner(corner)["vdd"]
    lo, hi, mid = (CH[k] * vdd for k in ("slew_lower", "slew_upper", "delay_threshold"))
    # output edge -> (the input edge that causes it, the window its supply energy falls in)
    cause = ({"fall": ("rise", "up"), "rise": ("fall", "down")} if inverting else
             {"rise": ("rise", "up"), "fall": ("fall", "down")})
    lines = [f"* independent check of {dut.subckt} at {corner}", _header(corner),
             f".include {dut.netlist}"]
    for k, (slew, load) in conditions.items():
        ramp = slew * CH["slew_derate"] / (CH["slew_upper"] - CH["slew_lower"])
        lines += [f"vp{k} vp{k} 0 {vdd}",
                  f"vin{k} src{k} 0 pwl(0 0 {T_UP}n 0 {T_UP + ramp:.9g}n {vdd} {T_DOWN}n {vdd} "
                  f"{T_DOWN + ramp:.9g}n 0)",
                  f"vsense{k} src{k} pin{k} 0",
                  _instance(dut, cell, k),
                  f"cload{k} out{k} 0 {load:.9g}p"]
        for edge in ("rise", "fall"):
            lines += [f".meas tran in_{edge}_{k} when v(pin{k})={mid:.9g} {edge}=1",
                      f".meas tran out_{edge}_{k} when v(out{k})={mid:.9g} {edge}=1",
                      f".meas tran lo_{edge}_{k} when v(out{k})={lo:.9g} {edge}=1",
                      f".meas tran hi_{edge}_{k} when v(out{k})={hi:.9g} {edge}=1"]
        # Differences inside ngspice: its printed times (6 digits) are 0.1 ps coarse after 10 ns.
        for edge_out, (edge_in, _) in cause.items():
            lines.append(f".meas tran delay_{edge_out}_{k} param='out_{edge_out}_{k} - in_{edge_in}_{k}'")
        lines += [f".meas tran slew_rise_{k} param='hi_rise_{k} - lo_rise_{k}'",
                  f".meas tran slew_fall_{k} param='lo_fall_{k} - hi_fall_{k}'",
                  f".meas tran q_up_{k} integ i(vsense{k}) from={T_UP}n to={T_DOWN}n",
                  f".meas tran q_down_{k} integ i(vsense{k}) from={T_DOWN}n to={T_END}n",
                  f".meas tran e_up_{k} integ i(vp{k}) from={T_UP}n to={T_DOWN}n",
                  f".meas tran e_down_{k} integ i(vp{k}) from={T_DOWN}n to={T_END}n"]
    lines += [f".tran 1p {T_END}n", ".end", ""]
    m = plain_ngspice.run("\n".join(lines), folder, "indep")
    out = {}
    for k, (slew, load) in conditions.items():
        g = lambda name: m[f"{name}_{k}"]
        f = {}
        for edge_out, (edge_in, window) in cause.items():
            f[f"cell_{edge_out}"] = g(f"delay_{edge_out}") * 1e9
            # the edge's supply energy less the load's C V^2 / 2: the Liberty internal energy
            f[f"{edge_out}_power"] = -g(f"e_{window}") * vdd * 1e12 - 0.5 * load * vdd ** 2
            f[f"{edge_out}_transition"] = g(f"slew_{edge_out}") * 1e9 / CH["slew_derate"]
        f["rise_capacitance"] = g("q_up") / vdd * 1e12
        f["fall_capacitance"] = -g("q_down") / vdd * 1e12
        f["capacitance"] = (f["rise_capacitance"] + f["fall_capacitance"]) / 2
        out[k] = f
    return out


def _independent_one(dut, cell, corner: str, index, folder) -> dict:
    dc = independent_dc(dut, cell, corner, folder)
    wanted = {p for e in (*TABLES, *CAPS) for p in points(e)}
    conditions = {f"{i}_{j}": (index.index_1[i], index.index_2[j]) for i, j in sorted(wanted)}
    inverting = dc["level"][0] > dc["level"][1]
    tran = independent_tran(dut, cell, corner, conditions, inverting, folder)
    out = {(e, p): tran[f"{p[0]}_{p[1]}"][e] for e in (*TABLES, *CAPS) for p in points(e)}
    out[("leakage_power(!A)", None)] = dc["leak"][0]
    out[("leakage_power(A)", None)] = dc["leak"][1]
    out[("cell_leakage_power", None)] = (dc["leak"][0] + dc["leak"][1]) / 2
    out["level"] = dc["level"]
    return out


@pytest.fixture(scope="module")
def independent(duts, committed, tmp_path_factory):
    """(corner, cell name) -> {(entry, point): figure, 'level': DC output levels}, at the index
    the committed file states for the cell."""
    folder = tmp_path_factory.mktemp("liberty_indep")
    jobs = [(k, c) for k in CORNERS for c in C.combinational_cells()]

    def run(job):
        corner, cell = job
        index = Lb.tables(committed[corner])[(cell.name, cell.outputs[0], "cell_rise")]
        return _independent_one(duts[cell.name], cell, corner, index, folder / corner / cell.name)

    with ThreadPoolExecutor(max_workers=Lb.workers()) as pool:
        return {(k, c.name): r for (k, c), r in zip(jobs, pool.map(run, jobs))}


def liberty_value(f: dict, cell, entry: str, point) -> float:
    """The committed figure of an entry at a point (figures as Lb.read gives them)."""
    pin_in, pin_out = cell.inputs[0], cell.outputs[0]
    if entry in TABLES:
        return f[(cell.name, pin_out, entry, *point)]
    if entry in CAPS:
        return f[(cell.name, pin_in, entry)]
    if entry == "cell_leakage_power":
        return f[(cell.name, entry)]
    when = entry[len("leakage_power("):-1].replace("A", pin_in)
    return f[(cell.name, "leakage_power", when)]


def close(entry: str, got: float, ref: float) -> bool:
    t = TOL[KIND[entry]]
    return sim.within(got, ref, t["rel"], t["abs"])


def wrong_values(f: dict, cell, entry: str, point) -> dict:
    """What a broken characteriser or writer could put in place of the figure."""
    value = liberty_value(f, cell, entry, point)
    wrong = {"x2": 2 * value, "x0.5": value / 2}
    if entry in OTHER_EDGE:              # rise and fall input charge are equal: no swap for CAPS
        if KIND[entry] != "cap":
            wrong["swapped edge or state"] = liberty_value(f, cell, OTHER_EDGE[entry], point)
    if entry in TABLES:
        # The table's min and max in place of the middle value. At a table corner the value is
        # often one extreme or next to it (within 0.7 % here), so the farther one stands in.
        table = {(i, j): liberty_value(f, cell, entry, (i, j))
                 for i in range(len(CH["index_slew"])) for j in range(len(CH["index_load"]))}
        extremes = {"table min": min(table.values()), "table max": max(table.values())}
        if point != check_points()[-1]:
            far = max(extremes, key=lambda k: abs(extremes[k] - value))
            extremes = {far: extremes[far]}
        wrong.update(extremes)
    if entry == "cell_leakage_power":
        states = [liberty_value(f, cell, e, None) for e in LEAKS[:2]]
        wrong.update({"min state": min(states), "max state": max(states)})
    return wrong


def below_floor(entry: str, ref: float) -> bool:
    """A figure whose double still lies within the tolerance's absolute floor (indep_match.leakage.abs:
    what the solvers cannot resolve, e.g. the input-low leakage at ss_cold, a few fA): a factor of 2
    cannot be told from solver noise there, so only the closeness is checked."""
    return entry in LEAKS and abs(ref) <= S.spec()["characterisation"]["indep_match"]["leakage"]["abs"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", FUNCS)
@pytest.mark.parametrize("entry", ENTRIES)
def test_entry_against_independent_deck(figs, independent, corner, func, entry):
    """At every check point the committed figure matches the independent deck within
    indep_match; a factor of 2 either way, the other edge's (or input state's) figure, the
    table's min or max, and for cell_leakage_power the min or max state would not."""
    cell = C.get(func)
    got = independent[(corner, cell.name)]
    for point in points(entry):
        ref = liberty_value(figs[corner], cell, entry, point)
        assert close(entry, got[(entry, point)], ref), (point, got[(entry, point)], ref)
        for what, value in wrong_values(figs[corner], cell, entry, point).items():
            if what.startswith("x") and below_floor(entry, ref):
                continue
            assert not close(entry, got[(entry, point)], value), f"{what} ({value}) passes at {point}"


PAIRS = [("ss", "tt"), ("ff", "tt"), ("ss_cold", "ss")]
# At 1.6 V the internal energies of the heaviest loads barely move from 100 C to -40 C (they are
# mostly C V^2): ss_cold's figure lies within indep_match.energy of ss's there (0.02-0.9 %).
HEAVIEST, MIDDLE = (check_points()[1], check_points()[3]), check_points()[4]
# At the slowest input slew and the lightest load, inv_4's output rise follows the 1.5 ns input ramp
# (its own drive is four fingers): ff's rise_transition lies 0.17 % from tt's there.
SLOWEST_LIGHTEST = check_points()[2]
CLOSE_PAIRS = {("ss_cold", "ss", f, e, p) for f in FUNCS for e in Lb.POWER_TABLES for p in HEAVIEST} | \
    {("ss_cold", "ss", "inv_1", "fall_power", MIDDLE), ("ff", "tt", "inv_4", "rise_transition", SLOWEST_LIGHTEST)}


@pytest.mark.parametrize("pair", PAIRS, ids=[f"{a}_in_{b}" for a, b in PAIRS])
@pytest.mark.parametrize("func", FUNCS)
@pytest.mark.parametrize("entry", ENTRIES)
def test_other_corner_figure_fails(figs, independent, pair, func, entry):
    """The other corner's figure placed in this corner's file fails the same check, at every
    check point (capacitance and leakage included), but where the corners do not differ."""
    other, here = pair
    cell = C.get(func)
    got = independent[(here, cell.name)]
    for point in points(entry):
        if (other, here, func, entry, point) in CLOSE_PAIRS:
            continue
        value = liberty_value(figs[other], cell, entry, point)
        assert not close(entry, got[(entry, point)], value), (point, got[(entry, point)], value)


def test_worst_agreement_per_entry_type(figs, independent, capsys):
    """Recorded for the spec's indep_match comment: per entry type, the worst |deck - file| as a
    fraction of its tolerance, with its relative and absolute size."""
    rows, fractions = [], {}
    for entry in ENTRIES:
        worst = (0.0, 0.0, 0.0, "")
        for corner in CORNERS:
            for cell in C.combinational_cells():
                for point in points(entry):
                    ref = liberty_value(figs[corner], cell, entry, point)
                    d = abs(independent[(corner, cell.name)][(entry, point)] - ref)
                    t = TOL[KIND[entry]]
                    worst = max(worst, (d / max(t["rel"] * abs(ref), t["abs"]), d / abs(ref), d,
                                        f"{corner} {cell.name} {point}"))
        fractions[entry] = worst[0]
        rows.append(f"{entry:20} {worst[0]:6.3f} of tolerance  {worst[1] * 100:7.3f} %  {worst[2]:.3g}  ({worst[3]})")
    with capsys.disabled():
        print("\nindependent deck vs committed Liberty, worst per entry type:\n  " + "\n  ".join(rows))
    assert all(f <= 1 for f in fractions.values()), fractions


@pytest.mark.parametrize("kind", sorted(TOL))
def test_indep_tolerance_cases_each_side(kind):
    """max(rel, abs) of each kind: 0.1 % past the limit fails, 0.1 % inside passes, above and
    below, where rel rules and (kinds with a floor) where abs rules."""
    rel, abs_ = TOL[kind]["rel"], TOL[kind]["abs"]
    refs = [abs_ / rel * 4 if abs_ else 1.0] + ([abs_ / rel / 4] if abs_ else [])
    entry = next(e for e in ENTRIES if KIND[e] == kind)
    for ref in refs:
        limit = max(rel * ref, abs_)
        for sign in (1, -1):
            assert not close(entry, ref + sign * limit * 1.001, ref)
            assert close(entry, ref + sign * limit * 0.999, ref)


# --------------------------------------------------------------------------- one arc re-simulated
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", FUNCS)
def test_one_arc_resimulates_within_its_table(committed, independent, corner, func):
    """cell_rise at the middle point on the extracted netlist, within max(5 %, 2 ps); the same
    check on a copy whose value is halved must fail."""
    cell = C.get(func)
    tol = CH["resim_match"]
    point = check_points()[-1]
    got = independent[(corner, cell.name)][("cell_rise", point)]
    table = Lb.table_of(committed[corner], cell.name, cell.outputs[0], "cell_rise")[point[0]][point[1]]
    assert sim.within(got, table, tol["rel"], tol["abs"]), (got, table)
    assert not sim.within(got, table / 2, tol["rel"], tol["abs"])


def test_resim_tolerance_cases_each_side():
    rel, abs_ = CH["resim_match"]["rel"], CH["resim_match"]["abs"]
    for ref in (abs_ / rel * 4, abs_ / rel / 4):
        limit = max(rel * ref, abs_)
        for sign in (1, -1):
            assert not sim.within(ref + sign * limit * 1.001, ref, rel, abs_)
            assert sim.within(ref + sign * limit * 0.999, ref, rel, abs_)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", FUNCS)
def test_sense_and_function_against_dc_levels(committed, independent, corner, func):
    """timing_sense and function agree with the extracted netlist's DC output levels."""
    cell = C.get(func)
    a = Lb.arc(cell)
    text = committed[corner]
    body = text[text.index(f"cell (\"{cell.name}\")"):]
    sense = re.search(r"timing_sense : (\w+);", body).group(1)
    function = re.search(r"function : \"([^\"]+)\";", body).group(1)
    level = independent[(corner, cell.name)]["level"]
    bits = {v: round(level[v]) for v in (0, 1)}
    assert all(abs(level[v] - bits[v]) < 0.05 for v in (0, 1)), level
    measured = "negative_unate" if bits[0] > bits[1] else "positive_unate"
    assert sense == measured
    verilog_expr = function.replace("!", "~")
    assert all(Lb.evaluate(verilog_expr, {a.pin_in: v}) == bits[v] for v in (0, 1))
