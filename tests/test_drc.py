"""DRC sign-off: both tools report 0 for every cell in every context; damaged copies are caught.

Time: every damaged copy is written first and every tool run of the module's checks goes through one
pool (tests/pooled.py, one thread a run); each test reads its own results.
"""
from dataclasses import dataclass

import pytest

from etchsizer import cells as C
from etchsizer.signoff import damage as D
from etchsizer.signoff import drc
from etchsizer.signoff import magic as M
from etchsizer.signoff import rules
from etchsizer import spec as S

import pooled

CELLS = list(C.CATALOGUE)


@pytest.fixture(scope="module")
def drc_dir(build_dir):
    return build_dir / "drc"


@pytest.fixture(scope="module")
def cell_gds(drc_dir):
    return {f: drc.cell_gds(C.get(f), drc_dir / "gds") for f in CELLS}


@pytest.fixture(scope="module")
def runs(cell_gds, spacing, planted, drc_dir):
    """Every tool run of the checks below, through one pool: each cell alone in every context, all
    cells in one array, the squeezed spacings between taps and in an array, the planted rules."""
    jobs = {}
    for f, path in cell_gds.items():
        name = C.get(f).name
        jobs.update(pooled.drc_jobs(("cell", f), {name: path}, drc_dir / name))
    paths = {C.get(f).name: p for f, p in cell_gds.items()}
    jobs.update(pooled.drc_jobs(("library",), paths, drc_dir / "library", contexts=("array",), label="library"))
    for (func, where), (_, gds) in spacing.items():
        jobs.update(pooled.drc_jobs(("spacing", func, where), {C.get(func).name: gds}, gds.parent,
                                    contexts=("taps",)))
    (_, gds) = spacing[(CELLS[0], "below")]
    jobs.update(pooled.drc_jobs(("subcell",), {C.get(CELLS[0]).name: gds}, drc_dir / "dmg" / "array",
                                contexts=("array",), tools=("magic",)))
    for (rule, step), gds in planted.items():
        tools = tuple(drc.TOOLS) if step == 0 else tuple(PLANTED[rule].reasons)
        jobs.update(pooled.drc_jobs(("planted", rule, step), {C.get(PLANTED_CELL).name: gds}, gds.parent,
                                    contexts=("taps",), tools=tools))
    return pooled.run(jobs)


def _tools(runs, key, context):
    """{tool: result} of every tool run on `context` under `key`."""
    return {t: pooled.result(runs, (*key, context, t)) for t in drc.TOOLS if (*key, context, t) in runs}


@pytest.mark.parametrize("tool", list(drc.TOOLS))
@pytest.mark.parametrize("context", drc.CONTEXTS)
@pytest.mark.parametrize("func", CELLS)
def test_cell_clean_in_context(runs, func, context, tool):
    r = pooled.result(runs, ("cell", func, context, tool))
    assert r.count == 0, r.line()
    assert r.reasons == {}
    drc.gate(r.count)


def test_library_array_clean(runs):
    """All our cells abutting each other (upright and mirrored) in one array with kit cells and taps."""
    res = list(_tools(runs, ("library",), "array").values())
    assert [r.count for r in res] == [0] * len(drc.TOOLS), [r.line() for r in res]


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


@pytest.fixture(scope="module")
def spacing(drc_dir):
    """(func, "below" | "at") -> (drawing, gds): each cell's li1 squeezed one grid step below li.3's value, or to it."""
    out = {}
    for func in CELLS:
        cell = C.get(func)
        for where, gap in (("below", round(_li_space() - S.spec()["grid"], 6)), ("at", _li_space())):
            d = D.squeeze_spacing(cell, "li1", gap)
            out[(func, where)] = d, D.write(d, drc_dir / "dmg" / func / where / f"{cell.name}.gds")
    return out


@pytest.mark.parametrize("func", CELLS)
def test_spacing_below_rule_is_caught(runs, func):
    res = _tools(runs, ("spacing", func, "below"), "taps")
    assert res["magic"].count > 0 and any("li.3" in k for k in res["magic"].reasons), res["magic"].line()
    assert res["klayout"].count > 0 and "li.3" in res["klayout"].reasons, res["klayout"].line()
    assert res["rules"].count == 0, res["rules"].line()        # li.3 is the kit decks' rule, not a project one
    for tool in drc.KIT_TOOLS:
        with pytest.raises(drc.DrcError):
            drc.gate(res[tool].count)


@pytest.mark.parametrize("func", CELLS)
def test_spacing_at_rule_passes(runs, spacing, func):
    d, _ = spacing[(func, "at")]
    assert D.facing_pairs(d, "li1")[0][0] == pytest.approx(_li_space())
    res = list(_tools(runs, ("spacing", func, "at"), "taps").values())
    assert [r.count for r in res] == [0] * len(drc.TOOLS), [r.line() for r in res]


def test_error_inside_subcell_of_array_is_counted(runs):
    """The planted error (li1 a grid step below li.3) sits in a subcell placed six times; the flat count sees it."""
    r = pooled.result(runs, ("subcell", "array", "magic"))
    assert r.count > 0, r.line()


# ------------------------------------------------------------------ planted errors, one per rule family drawn to
# Each case damages a real cell so that one rule sits exactly at its value (both tools must pass)
# or one grid step past it (every tool that checks the rule must fail, naming it). The copies sit
# between kit tap cells. Where the tool set lacks a rule, `unchecked` says which tool and why: the
# kit's KLayout deck here (sky130A_mr.drc) checks widths and spacings only, no enclosures or
# end-caps; Magic reads nsdm/psdm only to type the diffusion and has no implant spacing rule.
def _rule(key):
    return S.spec()["rules"][key]


def _tap_boxes(layer):
    tap = drc.kit_cells()[S.kit()["tap_cell"]]
    lay, dt = S.layer(layer)
    return tap, [p.bounding_box() for p in tap.polygons if (p.layer, p.datatype) == (lay, dt)]


def _tap_diff_margin():
    """How far inside its right edge the kit tap cell keeps its tap diffusion (read from the kit)."""
    tap, boxes = _tap_boxes("tap")
    return S.snap(drc._width(tap) - max(b[1][0] for b in boxes))


def _tap_n_implant_bottom():
    """Bottom of the kit tap cell's n-tap implant, the nearest n implant above our nsdm's top edge."""
    top = S.spec()["template"]["nsdm"]["y"][1]
    return S.snap(min(b[0][1] for b in _tap_boxes("nsdm")[1] if b[0][1] > top))


MR_DECK = "the kit's KLayout deck (sky130A_mr.drc) has no front-end enclosure, end-cap or contact-to-gate rules"
NO_IMPLANT_ENCLOSURE = ("Magic's full style uses nsdm/psdm only to type the diffusion and the kit's KLayout deck has "
                        "no implant enclosure of diffusion: the project rules check it (etchsizer.signoff.rules)")


@dataclass(frozen=True)
class Planted:
    key: str              # rules key of the value in spec.yaml
    damage: object        # damage(cell, value) -> Drawing
    reasons: dict         # tool -> text its report names the rule by
    unchecked: str = ""   # why a tool is not asked (it has no such rule)
    companions: tuple = ()   # other reasons the same flaw raises in a tool (stated, not ignored)


PLANTED = {
    "poly.8": Planted("poly_endcap",                            # gate end-cap below the n diffusion
                      lambda c, v: D.set_enclosure(c, "poly", "diff", "bottom", v, row="n"),
                      {"magic": "(poly.8)"}, MR_DECK),
    "difftap.3": Planted("diff_space",                          # n diffusion toward the left tap's p-tap
                         lambda c, v: D.extend_to_edge(c, "diff", "left", v - _tap_diff_margin(), row="n"),
                         {"magic": "(diff/tap.3)", "klayout": "difftap.3"}),
    "licon.5a": Planted("licon_diff_enclosure",                 # diffusion around the n row's contacts
                        lambda c, v: D.set_enclosure(c, "diff", "licon", "left", v, row="n"),
                        {"magic": "(licon.5a)"}, MR_DECK),
    "licon.11": Planted("licon_gate_space_sc",                  # VGND contact column toward its gate
                        lambda c, v: D.shift_contact_to_gate(c, "VGND", "n", v),
                        {"magic": "(licon.11)"}, MR_DECK),
    "ct.2": Planted("mcon_space",                               # two rail mcons
                    lambda c, v: D.shift_closer(c, "mcon", v),
                    {"magic": "(mcon.2)", "klayout": "ct.2"}),
    "m1.1": Planted("met1_width",                               # planted met1 bar, its width
                    lambda c, v: D.plant_bar(c, "met1", v, _rule("met1_space")),
                    {"magic": "(met1.1)", "klayout": "m1.1"}),
    "m1.2": Planted("met1_space",                               # planted met1 bar, its gap to the rail
                    lambda c, v: D.plant_bar(c, "met1", _rule("met1_width"), v),
                    {"magic": "(met1.2)", "klayout": "m1.2"}),
    "difftap.8": Planted("nwell_pdiff_enclosure",               # p diffusion grown toward the nwell's bottom
                         lambda c, v: D.set_inset(c, "diff", "nwell", "bottom", v, row="p"),
                         {"magic": "(diff/tap.8)"}, MR_DECK,
                         companions=("(nwell.1)",)),            # Magic also calls the missing well strip too narrow
    "nsdm.1": Planted("implant_space",                          # our nsdm top toward the tap's n-tap implant
                      lambda c, v: D.move_edge(c, "nsdm", "top", _tap_n_implant_bottom() - v),
                      {"klayout": "nsdm.1"}, "Magic has no implant spacing rule: nsdm/psdm only type the diffusion"),
    "nsd.5a": Planted("implant_diff_enclosure",                 # our nsdm top down toward the n diffusion
                      lambda c, v: D.move_edge(c, "nsdm", "top", S.spec()["stick"]["ndiff_top"] + v),
                      {"rules": "nsd.5a"}, NO_IMPLANT_ENCLOSURE),
    "psd.5a": Planted("implant_diff_enclosure",                 # our psdm bottom up toward the p diffusion
                      lambda c, v: D.move_edge(c, "psdm", "bottom", S.spec()["stick"]["pdiff_bottom"] - v),
                      {"rules": "psd.5a"}, NO_IMPLANT_ENCLOSURE),
}
PLANTED_CELL = "inv_1"


@pytest.fixture(scope="module")
def planted(drc_dir):
    """(rule, step) -> gds: the planted cell with the rule at its value (step 0) or one grid step past it (1)."""
    cell = C.get(PLANTED_CELL)
    out = {}
    for rule, case in PLANTED.items():
        for step in (0, 1):
            value = round(_rule(case.key) - step * S.spec()["grid"], 6)      # every rule here is a minimum
            out[(rule, step)] = D.write(case.damage(cell, value),
                                        drc_dir / "planted" / rule / f"step{step}" / f"{cell.name}.gds")
    return out


@pytest.mark.parametrize("rule", list(PLANTED))
def test_planted_at_rule_passes(runs, rule):
    """Exactly at the rule value: both tools report 0, so the damage is otherwise clean."""
    res = _tools(runs, ("planted", rule, 0), "taps")
    assert [r.count for r in res.values()] == [0] * len(drc.TOOLS), [r.line() for r in res.values()]


@pytest.mark.parametrize("rule", list(PLANTED))
def test_planted_past_rule_fails(runs, rule):
    """One grid step past the rule: every tool that checks it fails, naming it (and nothing unstated)."""
    case = PLANTED[rule]
    assert set(case.reasons) - {"rules"} == set(drc.KIT_TOOLS) or case.unchecked, f"{rule}: say why a tool is not asked"
    assert ("rules" in case.reasons) == (rule in rules.RULES), f"{rule}: the project rules check exactly their own"
    res = _tools(runs, ("planted", rule, 1), "taps")
    for tool, text in case.reasons.items():
        r = res[tool]
        assert r.count > 0 and any(text in why for why in r.reasons), r.line()
        assert all(any(t in why for t in (text, *case.companions)) for why in r.reasons), r.line()
        with pytest.raises(drc.DrcError):
            drc.gate(r.count)


def test_planted_damage_lands_where_meant():
    """Each damage moves the shape it names to the value asked (geometry, no tool run)."""
    cell = C.get(PLANTED_CELL)
    ru, st = S.spec()["rules"], S.spec()["stick"]
    d = D.set_enclosure(cell, "poly", "diff", "bottom", 0.125, row="n")
    assert min(r.y0 for r in d.on("poly")) == pytest.approx(st["ndiff_top"] - cell.device("MN").w - 0.125)
    d = D.set_inset(cell, "diff", "nwell", "bottom", 0.175, row="p")
    assert min(r.y0 for r in d.on("diff") if r.y0 > st["ndiff_top"]) == \
        pytest.approx(S.spec()["template"]["nwell"]["y"][0] + 0.175)
    d = D.shift_closer(cell, "mcon", 0.185)
    gaps = sorted(round(b.x0 - a.x1, 6) for a in d.on("mcon") for b in d.on("mcon")
                  if b.x0 > a.x1 and a.y0 == b.y0)
    assert gaps[0] == pytest.approx(0.185)
    d = D.plant_bar(cell, "met1", 0.135, 0.14)
    bar = [r for r in d.on("met1") if r.net is None]
    assert len(bar) == 1 and bar[0].y1 - bar[0].y0 == pytest.approx(0.135)
    assert bar[0].y0 == pytest.approx(S.spec()["template"]["rail_met1"]["VGND"][1] + 0.14)
    d = D.extend_to_edge(cell, "diff", "left", 0.12, row="n")
    assert min(r.x0 for r in d.on("diff") if r.y1 < st["pdiff_bottom"]) == pytest.approx(0.12)
    d = D.shift_contact_to_gate(cell, "VGND", "n", 0.05)
    licon = [r for r in d.on("licon") if r.net == "VGND"][0]
    gate = min(r.x0 for r in d.on("poly") if r.y0 < st["ndiff_top"])
    assert gate - licon.x1 == pytest.approx(0.05)
    with pytest.raises(D.DamageError):
        D.shift_contact_to_gate(cell, "VGND", "n", ru["licon_gate_space"] + 0.1)
    with pytest.raises(D.DamageError):
        D.set_enclosure(cell, "poly", "diff", "sideways", 0.1)
