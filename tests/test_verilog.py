"""Verilog view: specify delays come from the Liberty file, the committed file is what the
writer regenerates, and each combinational cell's extracted netlist in ngspice gives the same
outputs as the committed model in Icarus for every vector, at every spec corner. The latch
modules' text and the logic-level gate are here; the latches' simulations are in
test_latch_vectors.py."""
import re

import pytest

from etchsizer import cells as C
from etchsizer.cells.latch import lat
from etchsizer.views import liberty as Lb
from etchsizer import spec as S
from etchsizer.views import verilog as V

CORNERS = sorted(S.spec()["corners"])
HALF_PS = V.PRECISION / 2
# Cells with a Liberty entry, hence a specify block (the latches get theirs in a later issue).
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
    only while the enable is at its active level, no specify until the latch has Liberty."""
    enable, level = LATCHES[active]
    cell = lat(active)
    text = _module_text(with_latches, cell.name)
    assert re.search(rf"module {cell.name} \(Q, D, {enable}\n`ifdef USE_POWER_PINS\n"
                     r"    , VPWR, VGND, VPB, VNB\n`endif\n\);", text)
    assert "inout VPWR, VGND, VPB, VNB;" in text
    assert re.search(r"^    reg Q;$", text, re.M)
    assert re.search(rf"always @\(D or {enable}\)\s+if \({enable} == 1'b{level}\) Q = D;", text)
    assert "specify" not in text.replace("No specify block", "")
    assert "Liberty" in text
    assert f"// {cell.name}: level-sensitive latch" in with_latches


def test_liberty_helpers_skip_the_latches(with_latches, liberty_text):
    cells = [*_combinational(), lat(1), lat(0)]
    names = {c.name for c in _combinational()}
    assert set(V.liberty_delays(liberty_text, cells)) == names
    assert set(V.delay_conditions(liberty_text, cells)) == names
    assert V.specify_mismatches(with_latches, liberty_text, cells) == []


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
