"""Verilog view: specify delays come from the Liberty file, the committed file is what the
writer regenerates, and each cell's extracted netlist in ngspice gives the same outputs as the
committed model in Icarus for every vector, at every spec corner."""
import re

import pytest

from etchsizer import cells as C
from etchsizer.views import liberty as Lb
from etchsizer import spec as S
from etchsizer.views import verilog as V

CORNERS = sorted(S.spec()["corners"])
HALF_PS = V.PRECISION / 2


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
    assert set(V.read_specify(committed)) == {c.name for c in C.all_cells()}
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
    for cell in C.all_cells():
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
    for cell in C.all_cells():
        vecs = V.vectors(cell)
        pairs = {(tuple(a.values()), tuple(b.values())) for a, b in zip(vecs, vecs[1:])}
        states = {tuple(v.values()) for v in vecs}
        assert pairs >= {(a, b) for a in states for b in states}


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog_duts")
    return {c.name: Lb.dut(c, folder / c.name) for c in C.all_cells()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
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
