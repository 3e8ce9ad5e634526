"""Verilog view: specify delays come from the Liberty file, the committed file is what the
writer regenerates, and each combinational cell's extracted netlist in ngspice gives the same
outputs as the committed model in Icarus for every vector, at every spec corner. The latch
modules' text, their specify figures against the Liberty file (read here at the spec's corner and
positions), their timing checks in Icarus and the logic-level gate are here; the latches'
vector simulations are in test_latch_vectors.py."""
import re
import subprocess

from pathlib import Path

import pytest

from etchsizer import cells as C
from etchsizer.cells.latch import lat
from etchsizer.views import liberty as Lb
from etchsizer import spec as S
from etchsizer.views import verilog as V

CORNERS = sorted(S.spec()["corners"])
HALF_PS = V.PRECISION / 2
# Cells with one combinational arc (the latches' specify blocks are tested below).
COMBINATIONAL = sorted(c.func for c in C.combinational_cells())


def _combinational():
    return C.combinational_cells()


@pytest.fixture(scope="module")
def committed():
    return V.view_path().read_text()


@pytest.fixture(scope="module")
def liberty_text():
    return V.liberty_for_delays().read_text()


def test_committed_verilog_equals_regenerated(committed, liberty_text):
    assert committed == V.render(C.all_cells(), liberty_text)


def test_timescale_is_the_spec(committed):
    assert f"`timescale {S.spec()['views']['verilog']['timescale']}" in committed


def test_specify_delays_equal_liberty(committed, liberty_text):
    assert set(V.read_specify(committed)) == {c.name for c in _combinational()}
    assert V.specify_mismatches(committed, liberty_text, C.all_cells()) == []


def test_delays_at_the_same_index_position_for_every_drive(committed, liberty_text):
    """Each cell's specify delays are its own table's cell_rise / cell_fall at the spec's index
    position, so inv_4 is read at its own (4x) load; the comment above each module states the
    slew and load, read back here from the Liberty file's index."""
    d = S.spec()["views"]["verilog"]["delay"]
    i, j = d["slew_index"], d["load_index"]
    tables = Lb.tables(liberty_text)
    written = V.read_specify(committed)
    loads = {}
    for cell in _combinational():
        rise, fall = (tables[(cell.name, cell.outputs[0], t)] for t in ("cell_rise", "cell_fall"))
        assert written[cell.name] == pytest.approx((rise.values[i][j], fall.values[i][j]), abs=HALF_PS + 1e-9)
        m = re.search(rf"// {cell.name}: input slew ([\d.]+) ns, load ([\d.]+) pF", committed)
        assert m and float(m.group(1)) == rise.index_1[i] and float(m.group(2)) == rise.index_2[j], cell.name
        loads[cell.func] = rise.index_2[j]
    assert loads["inv_4"] == pytest.approx(4 * loads["inv_1"])


def test_delay_position_must_lie_in_the_index(monkeypatch):
    d = dict(S.spec()["views"]["verilog"]["delay"])
    for bad in ({**d, "load_index": len(S.spec()["characterisation"]["index_load"])}, {**d, "slew_index": -1},
                {"corner": d["corner"], "slew": 0.05, "load": 0.005}):
        monkeypatch.setitem(S.spec()["views"]["verilog"], "delay", bad)
        with pytest.raises(V.VerilogError, match="position"):
            V.delay_point()


def _set_delay(text: str, cell: str, which: int, value: float) -> str:
    start = text.index(f"module {cell} ")
    m = re.compile(r"=\s*\(([-\d.]+),\s*([-\d.]+)\)").search(text, start)
    values = [m.group(1), m.group(2)]
    values[which] = f"{value:.6f}"
    return text[:m.start()] + f"= ({values[0]}, {values[1]})" + text[m.end():]


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_specify_tolerance_cases(committed, liberty_text, which, sign):
    """A specify delay just past half a picosecond off its Liberty value fails (rise and fall,
    each side); just inside passes."""
    name = S.cell_name("inv_1")
    want = V.liberty_delays(liberty_text, C.all_cells())[name][which]
    eps = HALF_PS * 0.02
    for offset, ok in ((HALF_PS + eps, False), (HALF_PS - eps, True)):
        bad = _set_delay(committed, name, which, want + sign * offset)
        assert (V.specify_mismatches(bad, liberty_text, C.all_cells()) == []) is ok, (offset, sign)


def test_swapped_rise_fall_is_caught(committed, liberty_text):
    name = S.cell_name("inv_4")
    rise, fall = V.liberty_delays(liberty_text, C.all_cells())[name]
    assert abs(rise - fall) > 2 * HALF_PS
    swapped = re.sub(rf"(module {name} .*?)=\s*\(([-\d.]+),\s*([-\d.]+)\)",
                     lambda m: f"{m.group(1)}= ({m.group(3)}, {m.group(2)})", committed, count=1, flags=re.S)
    assert V.specify_mismatches(swapped, liberty_text, C.all_cells())


def test_vectors_cover_every_transition():
    for cell in _combinational():
        vecs = V.vectors(cell)
        pairs = {(tuple(a.values()), tuple(b.values())) for a, b in zip(vecs, vecs[1:])}
        states = {tuple(v.values()) for v in vecs}
        assert pairs >= {(a, b) for a in states for b in states}


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog_duts")
    return {c.name: Lb.dut(c, folder / c.name) for c in _combinational()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", COMBINATIONAL)
def test_extracted_netlist_matches_model(duts, tmp_path, corner, func):
    cell = C.get(func)
    assert duts[cell.name].source == "extracted"
    assert V.agree(cell, corner, duts[cell.name], V.view_path(), tmp_path) == []


def test_wrong_model_is_caught(duts, tmp_path, committed):
    """A damaged model (the inverter written as a buffer) disagrees with ngspice."""
    cell = C.get("inv_1")
    bad = tmp_path / "bad.v"
    start = committed.index(f"module {cell.name} ")
    bad.write_text(committed[:start] + committed[start:].replace("assign Y = ~A;", "assign Y = A;", 1))
    assert V.agree(cell, CORNERS[0], duts[cell.name], bad, tmp_path / "run")


# --------------------------------------------------------------------------- latch modules
LATCHES = {1: ("GATE", "1"), 0: ("GATE_N", "0")}      # active level -> (enable pin, its active level)


def _module_text(text: str, name: str) -> str:
    start = text.index(f"module {name} ")
    return text[start:text.index("endmodule", start)]


@pytest.fixture(scope="module")
def with_latches(liberty_text):
    """The writer's text for the combinational cells followed by the two latches."""
    return V.render([*_combinational(), lat(1), lat(0)], liberty_text)


def test_latches_leave_the_combinational_text_as_it_was(with_latches, liberty_text):
    alone = V.render(_combinational(), liberty_text)
    assert with_latches.startswith(alone)
    assert V.read_specify(with_latches) == V.read_specify(alone)


@pytest.mark.parametrize("active", sorted(LATCHES))
def test_latch_module(with_latches, active):
    """Ports as the kit's models (outputs, inputs, supplies under USE_POWER_PINS), Q a reg written
    only while the enable is at its active level (or made unknown by a timing violation), a
    specify block."""
    enable, level = LATCHES[active]
    cell = lat(active)
    text = _module_text(with_latches, cell.name)
    assert re.search(rf"module {cell.name} \(Q, D, {enable}\n`ifdef USE_POWER_PINS\n"
                     r"    , VPWR, VGND, VPB, VNB\n`endif\n\);", text)
    assert "inout VPWR, VGND, VPB, VNB;" in text
    assert re.search(r"^    reg Q;$", text, re.M)
    assert re.search(rf"always @\(D or {enable}\)\s+if \({enable} == 1'b{level}\) Q = D;", text)
    assert re.search(r"always @\(notifier\)\s+Q = 1'bx;", text)
    assert len(re.findall(r"^\s*specify$", text, re.M)) == 1 and "endspecify" in text
    assert f"// {cell.name}: level-sensitive latch" in with_latches


def test_liberty_helpers_keep_the_arcs_apart(with_latches, liberty_text):
    """The one-arc helpers give the combinational cells; the latches' figures are their own."""
    cells = [*_combinational(), lat(1), lat(0)]
    names = {c.name for c in _combinational()}
    assert set(V.liberty_delays(liberty_text, cells)) == names
    assert set(V.delay_conditions(liberty_text, cells)) == names
    assert set(V.read_specify(with_latches)) == names
    assert set(V.read_latch_specify(with_latches)) == {lat(1).name, lat(0).name}
    assert V.specify_mismatches(with_latches, liberty_text, cells) == []
    assert V.latch_specify_mismatches(with_latches, liberty_text, cells) == []


# --------------------------------------------------------------------------- latch specify blocks
LATCH_CELLS = [c for c in C.all_cells() if c.sequential]
NUMBERS = ("enable_rise", "enable_fall", "data_rise", "data_fall", "setup_rise", "setup_fall",
           "hold_rise", "hold_fall", "width")


def _spec_position():
    v = S.spec()["views"]["verilog"]
    return v["delay"]["corner"], v["delay"], v["constraint"]


def _latch_want(text: str, cell) -> dict:
    """The latch's specify figures read here from a Liberty text: the delays at the spec's delay
    position, setup / hold at its constraint position (enable slew row, D slew column) of the
    tables against the closing edge, the width at the enable slew of the pulse table."""
    _, d, c = _spec_position()
    tables = Lb.tables(text)
    lt = cell.latch
    closes, opens = ("falling", "rise") if lt.active else ("rising", "fall")
    t = lambda pin, key: tables[(cell.name, pin, key)].values
    out = {}
    for e in ("rise", "fall"):
        out[f"enable_{e}"] = t("Q", f"{lt.enable}:cell_{e}")[d["slew_index"]][d["load_index"]]
        out[f"data_{e}"] = t("Q", f"D:cell_{e}")[d["slew_index"]][d["load_index"]]
        out[f"setup_{e}"] = t("D", f"setup_{closes}:{e}_constraint")[c["enable_slew_index"]][c["data_slew_index"]]
        out[f"hold_{e}"] = t("D", f"hold_{closes}:{e}_constraint")[c["enable_slew_index"]][c["data_slew_index"]]
    out["width"] = t(lt.enable, f"{opens}_constraint")[0][c["enable_slew_index"]]
    return out


@pytest.fixture(scope="module")
def spec_corner_liberty():
    """The Liberty text of the spec's delay corner, found here by the corner's name."""
    corner = _spec_position()[0]
    kit_name = S.spec()["corners"][corner]["kit_liberty"]
    path = S.REPO / S.spec()["views"]["dir"] / (
        f"{S.spec()['library']['name']}__{kit_name.split('__', 1)[1]}.lib")
    return path.read_text()


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
def test_latch_specify_equals_liberty(committed, spec_corner_liberty, cell):
    """Each number of the latch's specify block is the Liberty value at the stated position of
    the spec's corner, to half the timescale precision; the edges are the latch's own."""
    got = V.read_latch_specify(committed)[cell.name]
    want = _latch_want(spec_corner_liberty, cell)
    for key in NUMBERS:
        assert abs(got[key] - want[key]) <= HALF_PS + 1e-9, (key, got[key], want[key])
    en = cell.latch.enable
    opens, closes = ("posedge", "negedge") if cell.latch.active else ("negedge", "posedge")
    assert got["enable_edge"] == got["width_edge"] == f"{opens} {en}"
    assert got["setup_rise_edge"] == got["setup_fall_edge"] == f"{closes} {en}"
    assert got["data_path"] == "D => Q"
    assert V.latch_specify_mismatches(committed, spec_corner_liberty, C.all_cells()) == []


def test_latch_figures_differ_at_other_corners(committed, spec_corner_liberty):
    """Against every other corner's Liberty the latch figures mismatch: the check tells the corner."""
    spec_corner = _spec_position()[0]
    for corner in CORNERS:
        if corner != spec_corner:
            assert V.latch_specify_mismatches(committed, Lb.view_path(corner).read_text(), C.all_cells()), corner


def test_constraint_position_is_the_delay_slew(spec_corner_liberty):
    """The stated constraint position lies at the delay position's input slew (enable and D),
    as the spec says, in the Liberty file's own index."""
    _, d, c = _spec_position()
    tables = Lb.tables(spec_corner_liberty)
    for cell in LATCH_CELLS:
        closes = "falling" if cell.latch.active else "rising"
        delay = tables[(cell.name, "Q", "D:cell_rise")]
        check = tables[(cell.name, "D", f"setup_{closes}:rise_constraint")]
        slew = delay.index_1[d["slew_index"]]
        assert check.index_1[c["enable_slew_index"]] == check.index_2[c["data_slew_index"]] == slew
        cond = V.latch_conditions(spec_corner_liberty, cell)
        assert cond == {"delay": (slew, delay.index_2[d["load_index"]]), "constraint": (slew, slew)}


def test_constraint_position_must_lie_in_the_index(monkeypatch):
    n = len(S.spec()["liberty"]["latch"]["constraint"]["slew_indexes"])
    for bad in ({"enable_slew_index": n, "data_slew_index": 0}, {"enable_slew_index": 0, "data_slew_index": -1},
                {"enable_slew": 0.05, "data_slew": 0.05}):
        monkeypatch.setitem(S.spec()["views"]["verilog"], "constraint", bad)
        with pytest.raises(V.VerilogError, match="position"):
            V.constraint_point()


_PATHS = {"enable": r"\((?:posedge|negedge) \w+ => \(Q \+: D\)\) = ", "data": r"\(D => Q\) = "}
_PARAMS = {"setup_rise": "tsetup_rise", "setup_fall": "tsetup_fall", "hold_rise": "thold_rise",
           "hold_fall": "thold_fall", "width": "twidth"}


def _set_latch_value(text: str, cell, key: str, value: str) -> str:
    """A copy of the model with one of a latch's specify numbers written as `value`."""
    start = text.index(f"module {cell.name} ")
    end = text.index("endmodule", start)
    body = text[start:end]
    if key in _PARAMS:
        body, n = re.subn(rf"\b{_PARAMS[key]} = [-\d.]+", f"{_PARAMS[key]} = {value}", body)
    else:
        kind, edge = key.split("_")
        m = re.search(_PATHS[kind] + r"\(([-\d.]+), ([-\d.]+)\)", body)
        pair = [m.group(1), m.group(2)]
        pair[0 if edge == "rise" else 1] = value
        body, n = body[:m.start()] + m.group(0).split("= (")[0] + f"= ({pair[0]}, {pair[1]})" + body[m.end():], 1
    assert n == 1
    return text[:start] + body + text[end:]


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
@pytest.mark.parametrize("key", NUMBERS)
@pytest.mark.parametrize("sign", [1, -1])
def test_latch_specify_tolerance_cases(committed, spec_corner_liberty, cell, key, sign):
    """One number half a precision step (and 2 % of it) off its Liberty value fails, that number
    alone; 2 % inside half a step passes."""
    want = _latch_want(spec_corner_liberty, cell)[key]
    eps = HALF_PS * 0.02
    for offset, ok in ((HALF_PS + eps, False), (HALF_PS - eps, True)):
        bad = _set_latch_value(committed, cell, key, f"{want + sign * offset:.6f}")
        problems = V.latch_specify_mismatches(bad, spec_corner_liberty, C.all_cells())
        assert [p.split(":")[0] for p in problems] == ([] if ok else [f"{cell.name} {key}"]), (offset, problems)


def _swap(text: str, cell, a: str, b: str) -> str:
    got = V.read_latch_specify(text)[cell.name]
    return _set_latch_value(_set_latch_value(text, cell, a, f"{got[b]:.3f}"), cell, b, f"{got[a]:.3f}")


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
@pytest.mark.parametrize("a, b", [("enable_rise", "enable_fall"), ("data_rise", "data_fall"),
                                  ("setup_rise", "hold_rise"), ("setup_fall", "hold_fall"),
                                  ("setup_rise", "setup_fall")])
def test_swapped_latch_figures_are_caught(committed, spec_corner_liberty, cell, a, b):
    """Rise written for fall, or setup for hold, in a copy of the model: both figures mismatch."""
    got = V.read_latch_specify(committed)[cell.name]
    assert abs(got[a] - got[b]) > 2 * HALF_PS, (a, b)
    problems = V.latch_specify_mismatches(_swap(committed, cell, a, b), spec_corner_liberty, C.all_cells())
    assert sorted(p.split(":")[0] for p in problems) == sorted([f"{cell.name} {a}", f"{cell.name} {b}"])


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
def test_swapped_check_arguments_are_caught(committed, spec_corner_liberty, cell):
    """$setuphold given the hold limit as its setup (the specparams untouched) is caught."""
    bad, n = re.subn(r"(\$setuphold\([^,]+, posedge D, )tsetup_rise, thold_rise", r"\1thold_rise, tsetup_rise",
                     committed[committed.index(f"module {cell.name} "):], count=1)
    assert n == 1
    bad = committed[:committed.index(f"module {cell.name} ")] + bad
    problems = V.latch_specify_mismatches(bad, spec_corner_liberty, C.all_cells())
    assert sorted(p.split(":")[0] for p in problems) == [f"{cell.name} hold_rise", f"{cell.name} setup_rise"]


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
@pytest.mark.parametrize("what", ["enable_edge", "setup_rise_edge", "width_edge"])
def test_wrong_edge_in_the_model_is_caught(committed, spec_corner_liberty, cell, what):
    start = committed.index(f"module {cell.name} ")
    body = committed[start:]
    line = {"enable_edge": r"\((posedge|negedge)( \w+ => \(Q)", "setup_rise_edge": r"\$setuphold\((posedge|negedge)( \w+, posedge D)",
            "width_edge": r"\$width\((posedge|negedge)( )"}[what]
    flip = lambda m: m.group(0).replace(m.group(1), "negedge" if m.group(1) == "posedge" else "posedge", 1)
    body, n = re.subn(line, flip, body, count=1)
    assert n == 1
    problems = V.latch_specify_mismatches(committed[:start] + body, spec_corner_liberty, C.all_cells())
    assert [p.split(":")[0] for p in problems] == [f"{cell.name} {what}"]


def _icarus(model: Path, tb: str, folder: Path, generation: str = "-g2012") -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(tb)
    subprocess.run(["iverilog", generation, "-gspecify", "-o", "tb.vvp", str(model), "tb.v"],
                   cwd=folder, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, check=True, capture_output=True, text=True).stdout


def _check_tb(cell, d_from: int, d_offset: float | None, pulse: float = 3.0) -> str:
    """The latch opened at 1 ns with D = d_from, closed `pulse` ns later; D changes d_offset ns
    from the closing edge (negative: before; None: never). Prints Q at the end."""
    lt = cell.latch
    on, off = lt.active, 1 - lt.active
    d_change = [] if d_offset is None else [f"            #{pulse + d_offset:.3f} D = 1'b{1 - d_from};"]
    return "\n".join([
        f"`timescale {S.spec()['views']['verilog']['timescale']}", "module tb;", "    reg D, EN; wire Q;",
        f"    {cell.name} dut (.Q(Q), .D(D), .{lt.enable}(EN));",
        "    initial begin",
        f"        D = 1'b{d_from}; EN = 1'b{off};",
        f"        #1 EN = 1'b{on};",
        "        fork",
        *d_change,
        f"            #{pulse:.3f} EN = 1'b{off};",
        "        join",
        "        #2 $display(\"ES> Q=%b\", Q);",
        "        $finish;",
        "    end",
        "endmodule", ""])


def test_icarus_compiles_the_model(tmp_path, committed):
    """iverilog -g2012 (and the vector check's default generation) compile every module."""
    top = "\n".join(f"module top_{c.name}; {c.name} u (); endmodule" for c in C.all_cells())
    for gen in ("-g2012", "-g2005"):
        out = _icarus(V.view_path(), f"`timescale {S.spec()['views']['verilog']['timescale']}\n{top}\n",
                      tmp_path / gen)
        assert "violation" not in out


STEP = V.PRECISION          # one timescale precision step (ns)


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
@pytest.mark.parametrize("d_from", [0, 1])
def test_icarus_reports_a_setup_hold_violation(tmp_path, spec_corner_liberty, cell, d_from):
    """D's edge one precision step inside either end of its setup/hold window (-setup, hold) around
    the closing edge: the model reports a violation and Q is unknown; one step outside either end:
    no violation, and D changed before the window is stored."""
    edge = "rise" if d_from == 0 else "fall"
    want = _latch_want(spec_corner_liberty, cell)
    setup, hold = round(want[f"setup_{edge}"], 3), round(want[f"hold_{edge}"], 3)
    assert -setup + STEP < hold - STEP          # the window holds a point 1 step inside each end
    cases = {"before": (-setup - STEP, False), "setup end": (-setup + STEP, True),
             "hold end": (hold - STEP, True), "after": (hold + STEP, False)}
    for name, (offset, violates) in cases.items():
        out = _icarus(V.view_path(), _check_tb(cell, d_from, offset), tmp_path / f"{edge}_{name.replace(' ', '_')}")
        assert ("setuphold violation" in out) is violates, (name, offset, out)
        q = re.search(r"ES> Q=(\w)", out).group(1)
        if violates:
            assert q == "x", (name, out)
        elif name == "before":
            assert q == str(1 - d_from), (name, out)


@pytest.mark.parametrize("cell", LATCH_CELLS, ids=lambda c: c.func)
def test_icarus_reports_a_short_pulse(tmp_path, spec_corner_liberty, cell):
    """An active pulse one precision step shorter than the width is reported; one step longer is not
    (D changed long before the closing edge)."""
    width = round(_latch_want(spec_corner_liberty, cell)["width"], 3)
    for pulse, violates in ((width - STEP, True), (width + STEP, False)):
        out = _icarus(V.view_path(), _check_tb(cell, 0, None, pulse), tmp_path / f"{pulse:.3f}")
        assert ("width violation" in out) is violates, (pulse, out)
        assert "setuphold" not in out


# --------------------------------------------------------------------------- the logic-level gate
MARGIN = S.spec()["views"]["verilog"]["rail_margin"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rail", [0, 1])
def test_logic_level_margin_cases(corner, rail):
    """A sample exactly the rail margin from a rail is that level; 0.1 % further is x."""
    vdd = S.corner(corner)["vdd"]
    at_margin = (lambda d: vdd - d) if rail else (lambda d: d)
    assert V.logic_level(at_margin(MARGIN * vdd), vdd) == rail
    assert V.logic_level(at_margin(MARGIN * vdd * 1.001), vdd) == "x"
    assert V.logic_level(float(rail) * vdd, vdd) == rail


@pytest.mark.parametrize("stored", [0, 1])
def test_retention_gate_cases(monkeypatch, tmp_path, stored):
    """Retention fails a Q 0.1 % past the rail margin of the stored value, passes it at the margin
    (each stored value; the other copy at its rail)."""
    cell, corner = lat(1), V.latch_corners()[0]
    vdd = S.corner(corner)["vdd"]
    at = lambda value, d: vdd - d if value else d
    for distance, ok in ((MARGIN * vdd, True), (MARGIN * vdd * 1.001, False)):
        q = {stored: at(stored, distance), 1 - stored: at(1 - stored, 0.0)}
        monkeypatch.setattr(V, "retention", lambda *args, q=q: q)
        failures = V.retention_failures(cell, corner, None, tmp_path)
        assert (failures == []) is ok, (distance, failures)


@pytest.mark.parametrize("off_at", ["gmin", "gmin_recheck"])
@pytest.mark.parametrize("stored", [0, 1])
def test_retention_verdict_that_moves_with_gmin_is_refused(monkeypatch, tmp_path, stored, off_at):
    """One stored value's Q 0.1 % past the rail margin at one of the two gmins only (the other run at
    the margin, the other copy at its rail): the verdict rests on gmin and is refused. At the margin
    in both runs it stands."""
    cell, corner = lat(1), V.latch_corners()[0]
    vdd = S.corner(corner)["vdd"]
    at = lambda value, d: vdd - d if value else d
    gmins = dict(zip(("gmin", "gmin_recheck"), V.retention_gmins()))
    assert gmins["gmin_recheck"] < gmins["gmin"]
    for distance, ok in ((MARGIN * vdd, True), (MARGIN * vdd * 1.001, False)):
        def runs(*args, gmin, distance=distance):
            d = distance if gmin == gmins[off_at] else MARGIN * vdd
            return {stored: at(stored, d), 1 - stored: at(1 - stored, 0.0)}
        monkeypatch.setattr(V, "retention", lambda c, k, dut, folder, gmin: runs(gmin=gmin))
        if ok:
            assert V.retention_failures(cell, corner, None, tmp_path) == []
        else:
            with pytest.raises(V.VerilogError, match="moves with gmin"):
                V.retention_failures(cell, corner, None, tmp_path)


def test_retention_deck_sets_gmin(tmp_path):
    """The deck ngspice reads carries the spec's gmin, or the one asked for, once."""
    cell = lat(1)
    dut = Lb.Dut(tmp_path / "x.spice", cell.name, tuple(cell.ports), "schematic")
    spec_gmin = S.spec()["views"]["verilog"]["latch"]["gmin"]
    for asked, want in ((None, spec_gmin), (spec_gmin / 10, spec_gmin / 10)):
        deck = V.retention_deck(cell, V.latch_corners()[0], dut, asked)
        got = re.findall(r"^\.option gmin=(\S+)$", deck, re.M)
        assert len(got) == 1 and float(got[0]) == pytest.approx(want, rel=1e-9)
