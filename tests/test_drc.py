"""DRC sign-off: both tools report 0 for every cell in every context; damaged copies are caught."""
import pytest

from etchsizer import cells as C
from etchsizer.signoff import damage as D
from etchsizer.signoff import drc
from etchsizer.signoff import magic as M
from etchsizer import spec as S

CELLS = list(C.CATALOGUE)


@pytest.fixture(scope="module")
def drc_dir(build_dir):
    return build_dir / "drc"


@pytest.fixture(scope="module")
def cell_gds(drc_dir):
    return {f: drc.cell_gds(C.get(f), drc_dir / "gds") for f in CELLS}


@pytest.fixture(scope="module")
def results(cell_gds, drc_dir):
    """Every cell alone in every context, both tools (about 5 s per context)."""
    out = {}
    for f, path in cell_gds.items():
        name = C.get(f).name
        for r in drc.check({name: path}, drc_dir / name):
            out[(f, r.context, r.tool)] = r
    return out


@pytest.mark.parametrize("tool", list(drc.TOOLS))
@pytest.mark.parametrize("context", drc.CONTEXTS)
@pytest.mark.parametrize("func", CELLS)
def test_cell_clean_in_context(results, func, context, tool):
    r = results[(func, context, tool)]
    assert r.count == 0, r.line()
    assert r.reasons == {}
    drc.gate(r.count)


def test_library_array_clean(cell_gds, drc_dir):
    """All our cells abutting each other (upright and mirrored) in one array with kit cells and taps."""
    paths = {C.get(f).name: p for f, p in cell_gds.items()}
    res = drc.check(paths, drc_dir / "library", contexts=("array",), label="library")
    assert [r.count for r in res] == [0, 0], [r.line() for r in res]


def test_gate_counts():
    drc.gate(0)
    for bad in (1, -1, None, True, 0.0):
        with pytest.raises(drc.DrcError):
            drc.gate(bad)


def test_require_clean_names_the_failure():
    ok = drc.DrcResult("magic", "x", "taps", 0)
    bad = drc.DrcResult("klayout", "y", "array", 1, {"li.3": 1})
    drc.require_clean([ok])
    with pytest.raises(drc.DrcError, match="klayout DRC of y in array"):
        drc.require_clean([ok, bad])


def test_array_context_shape(cell_gds, drc_dir):
    """Three rows sharing rails, kit tap and kit cells at both ends, ours upright and mirrored."""
    import gdstk
    name = C.get(CELLS[0]).name
    path = drc.build_context("array", {name: cell_gds[CELLS[0]]}, drc_dir / "shape" / "a.gds", "es_ctx_array")
    top = [c for c in gdstk.read_gds(str(path)).top_level()][0]
    refs = top.references
    kit = S.kit()
    names = [r.cell.name for r in refs]
    assert names.count(kit["tap_cell"]) == 6
    assert names.count(name) == 6
    import math
    orients = {(round(r.rotation / math.pi), r.x_reflection) for r in refs if r.cell.name == name}
    assert orients == {(0, False), (1, True), (0, True), (1, False)}     # N, FN, FS, S all placed
    h = S.spec()["template"]["row_height"]
    (x0, y0), (x1, y1) = top.bounding_box()
    rails = S.spec()["template"]["rail_met1"]
    assert y0 == pytest.approx(-rails["VPWR"][1])          # flipped row below: its VPWR rail at the bottom
    assert y1 == pytest.approx(2 * h - rails["VGND"][0])   # flipped row above: its VGND rail on top


# ------------------------------------------------------------------ Magic really checks our geometry
def test_magic_loads_nothing_from_the_kit(cell_gds, drc_dir):
    """A cell name only the kit's search path knows must not be found (the path is narrowed)."""
    gds = cell_gds[CELLS[0]]
    name = C.get(CELLS[0]).name
    kit_name = S.kit()["fo4_kit_cells"][0]
    run = M.run(M.tcl_read(gds) + f"load {kit_name}\n" + M.tcl_report([name]), drc_dir / "kitpath", "probe")
    assert kit_name in run.value("cells").split()          # Magic made an empty cell, not the kit's
    with pytest.raises(M.MagicError, match="outside our file"):
        M.verify_loaded(run, gds, [name])


def test_magic_bbox_check_catches_other_geometry(cell_gds, drc_dir):
    name = C.get(CELLS[0]).name
    run = M.run(M.tcl_read(cell_gds[CELLS[0]]) + M.tcl_report([name]), drc_dir / "bbox", "probe")
    M.verify_loaded(run, cell_gds[CELLS[0]], [name])
    d = D.drawing(C.get(CELLS[0]))
    d.add("li1", d.width, 0.0, d.width + 0.5, 0.17)            # same name, larger geometry
    other = D.write(d, drc_dir / "bbox" / "other" / f"{name}.gds")
    with pytest.raises(M.MagicError, match="not our geometry"):
        M.verify_loaded(run, other, [name])


# ------------------------------------------------------------------ damaged copies
def _li_space():
    return S.spec()["rules"]["li_space"]


@pytest.mark.parametrize("func", CELLS)
def test_spacing_below_rule_is_caught(func, drc_dir):
    cell = C.get(func)
    gap = round(_li_space() - S.spec()["grid"], 6)
    gds = D.write(D.squeeze_spacing(cell, "li1", gap), drc_dir / "dmg" / func / "below" / f"{cell.name}.gds")
    res = {r.tool: r for r in drc.check({cell.name: gds}, drc_dir / "dmg" / func / "below", contexts=("taps",))}
    assert res["magic"].count > 0 and any("li.3" in k for k in res["magic"].reasons), res["magic"].line()
    assert res["klayout"].count > 0 and "li.3" in res["klayout"].reasons, res["klayout"].line()
    for r in res.values():
        with pytest.raises(drc.DrcError):
            drc.gate(r.count)


@pytest.mark.parametrize("func", CELLS)
def test_spacing_at_rule_passes(func, drc_dir):
    cell = C.get(func)
    d = D.squeeze_spacing(cell, "li1", _li_space())
    assert D.facing_pairs(d, "li1")[0][0] == pytest.approx(_li_space())
    gds = D.write(d, drc_dir / "dmg" / func / "at" / f"{cell.name}.gds")
    res = drc.check({cell.name: gds}, drc_dir / "dmg" / func / "at", contexts=("taps",))
    assert [r.count for r in res] == [0, 0], [r.line() for r in res]


def test_error_inside_subcell_of_array_is_counted(drc_dir):
    """The planted error sits in a subcell placed six times; the flat count sees it."""
    cell = C.get(CELLS[0])
    gap = round(_li_space() - S.spec()["grid"], 6)
    gds = D.write(D.squeeze_spacing(cell, "li1", gap), drc_dir / "dmg" / "array" / f"{cell.name}.gds")
    res = drc.check({cell.name: gds}, drc_dir / "dmg" / "array", contexts=("array",), tools=("magic",))
    assert res[0].count > 0, res[0].line()
