"""Damaged copies of the latches that sign-off must catch, and the rail-anchored drawer's rules planted
at and one grid step past their values.

LVS: two inputs of the asymmetric latch swapped, the keeper's output strap (X's met1 jumper) cut, the
only contact of a node removed. DRC: every rule the rail-anchored drawer draws to, planted at its value
(both tools pass) and one grid step past it (every tool that checks it fails, naming it, and nothing
else). Where a kit deck has no such rule, `unchecked` says so; the project rules (etchsizer.signoff.rules) check
the ones neither deck has.

Time: every tool run of the module goes through one pool of signoff.jobs workers. The copies that must
be clean (the at-rule copies and the LVS damages) sit side by side between kit tap cells, one row per
tool run instead of one run per copy: KLayout takes them all in one row (a run costs ~5 s whatever it
holds), Magic ROW to a row.
"""
import dataclasses
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import pytest

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.signoff import damage as D
from etchsizer.signoff import drc, lvs, rules
from etchsizer.signoff.damage import Pick

ROW = {"magic": 4, "klayout": None, "rules": None}   # copies per row (None: all): Magic checks each diffusion's
                                      # distance to a tap (LU.2/LU.3), which four 10-site latches between two kit taps keep
SUPPLY = S.spec()["library"]["supplies"]
STORE = "X"      # the latches' storage node (etchsizer.cells.latch): keeper and input stage drains, output gate


def _rule(key):
    return S.spec()["rules"][key]


def _level(cell, net):
    """The channel level of `net`'s contact on a whole gate column (X's on the output inverter, a pin's)."""
    (level,) = {k.level for k in cell.stick.contacts if k.net == net and k.part == "np"}
    return level


def _split_gate_nets(cell):
    """(net of the p part, net of the n part) of the split gate column the jog leaves from."""
    jog = cell.stick.jogs[0]
    return cell.device(cell.stick.p_row[jog.n_col]).g, jog.net


# ------------------------------------------------------------------ LVS damages
LVS_DAMAGE = {
    "lat_p_1-inputs_swapped": ("lat_p_1", lambda c: D.swap_pins(c, c.latch.data, c.latch.enable)),
    "lat_n_1-inputs_swapped": ("lat_n_1", lambda c: D.swap_pins(c, c.latch.data, c.latch.enable)),
    "lat_p_1-keeper_strap_cut": ("lat_p_1", lambda c: D.cut_jumper(c, STORE, "p")),
    "lat_n_1-keeper_strap_cut": ("lat_n_1", lambda c: D.cut_jumper(c, STORE, "p")),
    # the only contact of a node: D's gate contact, the output inverter's gate contact (X), X's n drain contact
    "lat_p_1-no_D_contact": ("lat_p_1", lambda c: D.drop_licons(c, Pick("licon", net=c.latch.data, on="poly"))),
    "lat_p_1-no_X_gate_contact": ("lat_p_1", lambda c: D.drop_licons(c, Pick("licon", net=STORE,
                                                                                level=_level(c, STORE), on="poly"))),
    "lat_p_1-no_X_ndrain_contact": ("lat_p_1", lambda c: D.drop_licons(c, Pick("licon", net=STORE, row="n",
                                                                                  on="diff"))),
}


# ------------------------------------------------------------------ planted rules
MAGIC_NPC = "Magic ignores drawn npc (its cifinput says `ignore NPC`) and makes its own around poly contacts"
MR_FEOL = "the kit's KLayout deck (sky130A_mr.drc) has no poly-to-diffusion (poly.4) or poly-contact-to-diffusion rule"


@dataclass(frozen=True)
class Planted:
    func: str             # the latch damaged
    key: str              # rules key of the value in spec.yaml
    damage: object        # damage(cell, value) -> Drawing
    reasons: dict         # tool -> text its report names the rule by
    unchecked: str = ""   # why a tool is not asked (it has no such rule)


def _split_gap(c, v):       # the split column's p part (its contact pad) down toward the jog and the n part
    p_net, n_net = _split_gate_nets(c)
    return D.set_gap(c, Pick("poly", net=p_net), Pick("poly", net=n_net), v, axis="y")


def _track_gap(c, v):       # the n part's track (ending in its pad) toward the p part's dogleg on the same level
    p_net, n_net = _split_gate_nets(c)
    jog = c.stick.jogs[0]
    (level,) = {k.level for k in c.stick.contacts if k.net == n_net and k.col == jog.n_col}
    return D.set_gap(c, Pick("li1", net=n_net, level=level), Pick("li1", net=p_net, level=level), v, axis="x")


def _rail_gap(rail):        # X's met1 jumper toward a rail
    return lambda c, v: D.set_gap(c, Pick("met1", net=STORE), Pick("met1", net=SUPPLY[rail]), v)


def _jumper_via(side):      # X's jumper's side over the mcon where it lands on the output inverter's gate contact
    return lambda c, v: D.set_enclosure_of(c, Pick("met1", net=STORE), Pick("mcon", net=STORE, level=_level(c, STORE)),
                                           side, v)


def _poly_contact(c, net):
    return Pick("licon", net=net, level=_level(c, net), on="poly")


PLANTED = {
    "poly.2-split-gate": Planted("lat_p_1", "poly_space", _split_gap, {"magic": "(poly.2)", "klayout": "poly.2"}),
    "m1.2-jumper-VGND": Planted("lat_p_1", "met1_space", _rail_gap("ground"), {"magic": "(met1.2)", "klayout": "m1.2"}),
    "m1.2-jumper-VPWR": Planted("lat_p_1", "met1_space", _rail_gap("power"), {"magic": "(met1.2)", "klayout": "m1.2"}),
    "m1.4": Planted("lat_p_1", "met1_mcon_enclosure", _jumper_via("top"), {"magic": "(met1.4)", "klayout": "791_m1.4"}),
    "m1.5": Planted("lat_p_1", "met1_mcon_enclosure_dir", _jumper_via("right"),
                    {"magic": "(met1.5)", "klayout": "m1.5"}),
    "li.3-channel-tracks": Planted("lat_p_1", "li_space", _track_gap, {"magic": "(li.3)", "klayout": "li.3"}),
    "licon.14": Planted("lat_p_1", "polylicon_diff_space",            # n diffusion up toward X's gate contact
                        lambda c, v: D.set_gap(c, Pick("diff"), _poly_contact(c, STORE), v),
                        {"magic": "(licon.14)"}, MR_FEOL),
    "licon.9+psdm.5a": Planted("lat_n_1", "polylicon_pdiff_space",    # p diffusion toward GATE_N's pin contact
                               lambda c, v: D.set_gap(c, Pick("diff"), _poly_contact(c, c.latch.enable), v),
                               {"magic": "(licon.9 + psdm.5a)"}, MR_FEOL),
    "poly.4": Planted("lat_p_1", "poly_diff_space",                   # a wider finger's diffusion toward the next gate
                      lambda c, v: D.set_gap(c, Pick("diff", row="p"), Pick("poly", net=c.latch.enable), v),
                      {"magic": "(poly.4)"}, MR_FEOL),
    "npc.2": Planted("lat_p_1", "npc_space",                          # two npc shapes toward each other
                     lambda c, v: D.set_gap(c, Pick("npc"), Pick("npc"), v),
                     {"klayout": "npc.2"}, MAGIC_NPC),
    "licon.4": Planted("lat_p_1", "npc_difflicon_space",              # npc toward the nearest diffusion contact
                       lambda c, v: D.set_gap(c, Pick("npc"), Pick("licon", on="diff"), v),
                       {"klayout": "licon.4"}, MAGIC_NPC),
    "licon.15": Planted("lat_p_1", "npc_licon_enclosure",             # npc around X's gate contact
                        lambda c, v: D.set_enclosure_of(c, Pick("npc"), _poly_contact(c, STORE), "right", v),
                        {"rules": "licon.15"}, MAGIC_NPC + "; the kit's KLayout deck checks npc around poly contacts "
                        "only inside areaid:core (licon.6): the project rules check it (etchsizer.signoff.rules)"),
}


def _value(rule, step):
    return round(_rule(PLANTED[rule].key) - step * S.spec()["grid"], 6)     # every rule here is a minimum


# ------------------------------------------------------------------ every tool run, through one pool
def _renamed(d, suffix):
    """The copy under a cell name of its own, so that copies can share a row."""
    d.cell = dataclasses.replace(d.cell, func=f"{d.cell.func}_{suffix}")
    return d


def _clean_copies():
    """(id, drawing) of every copy that must pass DRC: each planted rule at its value, each LVS damage."""
    out = [(f"at:{r}", case.damage(C.get(case.func), _value(r, 0))) for r, case in PLANTED.items()]
    return out + [(f"lvs:{n}", damage(C.get(f))) for n, (f, damage) in LVS_DAMAGE.items()]


def _jobs(work):
    jobs, row_of = {}, {}
    copies = [(key, _renamed(d, f"c{k}")) for k, (key, d) in enumerate(_clean_copies())]
    paths = {key: D.write(d, work / "copies" / f"{d.cell.name}.gds") for key, d in copies}
    names = {key: d.cell.name for key, d in copies}
    for tool in drc.TOOLS:
        size = ROW[tool] or len(copies)
        for i in range(0, len(copies), size):
            row = [key for key, _ in copies[i:i + size]]
            row_of.update({(key, tool): i // size for key in row})
            jobs[("row", tool, i // size)] = (drc.check, {names[k]: paths[k] for k in row},
                                              work / "rows" / tool / f"row{i // size}", ("taps",), (tool,))
    for rule, case in PLANTED.items():
        cell = C.get(case.func)
        past = work / "past" / rule
        gds = D.write(case.damage(cell, _value(rule, 1)), past / f"{cell.name}.gds")
        for tool in case.reasons or drc.TOOLS:
            jobs[("past", rule, tool)] = (drc.check, {cell.name: gds}, past / tool, ("taps",), (tool,))
    for name, (func, damage) in LVS_DAMAGE.items():
        cell = C.get(func)
        gds = D.write(damage(cell), work / "lvs" / name / f"{cell.name}.gds")
        jobs[("lvs", name)] = (lvs.lvs, cell, gds, work / "lvs" / name)
    return jobs, row_of


def _run(job):
    fn, *args = job
    try:
        if fn is drc.check:
            paths, work, contexts, tools = args
            return drc.check(paths, work, contexts=contexts, tools=tools, jobs=1)[0]
        return fn(*args)
    except Exception as err:          # kept for the test that reads it
        return err


@pytest.fixture(scope="module")
def runs(build_dir):
    jobs, row_of = _jobs(build_dir / "latch_damage")
    drc.kit_cells()                   # read the kit's GDS once, before the threads
    with ThreadPoolExecutor(max_workers=S.spec()["signoff"]["jobs"]) as pool:
        results = dict(zip(jobs, pool.map(_run, jobs.values())))
    return results, row_of


def _result(runs, key):
    r = runs[0][key]
    if isinstance(r, Exception):
        raise r
    return r


def _row_clean(runs, copy_id):
    res = [_result(runs, ("row", tool, runs[1][(copy_id, tool)])) for tool in drc.TOOLS]
    assert [r.count for r in res] == [0] * len(res), [r.line() for r in res]


# ------------------------------------------------------------------ LVS
@pytest.mark.parametrize("name", list(LVS_DAMAGE))
def test_damaged_latch_fails_lvs(runs, name):
    r = _result(runs, ("lvs", name))
    assert not r.ok
    assert all(not v.ok for v in r.verdicts), r.problems
    with pytest.raises(lvs.LvsError):
        lvs.require_match(r)


@pytest.mark.parametrize("name", [n for n in LVS_DAMAGE if n.endswith("inputs_swapped")])
def test_swapped_inputs_fail_on_the_pins(runs, name):
    """Same devices, same wiring: only the ports disagree, and netgen says so."""
    r = _result(runs, ("lvs", name))
    assert all(any("failed pin matching" in p for p in v.problems) for v in r.verdicts), r.problems


@pytest.mark.parametrize("name", list(LVS_DAMAGE))
def test_lvs_damage_is_drc_clean(runs, name):
    """Each LVS damage is drawn legally (every DRC tool reports 0): only LVS can catch it, so LVS must."""
    _row_clean(runs, f"lvs:{name}")


# ------------------------------------------------------------------ DRC: planted at and past each rule
@pytest.mark.parametrize("rule", list(PLANTED))
def test_latch_planted_at_rule_passes(runs, rule):
    """Exactly at the rule value: every tool reports 0 on the row holding the copy."""
    _row_clean(runs, f"at:{rule}")


@pytest.mark.parametrize("rule", list(PLANTED))
def test_latch_planted_past_rule_fails(runs, rule):
    """One grid step past the rule: every tool that checks it fails, naming it (and nothing else)."""
    case = PLANTED[rule]
    assert set(case.reasons) - {"rules"} == set(drc.KIT_TOOLS) or case.unchecked, f"{rule}: say why a tool is not asked"
    assert all(text in rules.RULES for tool, text in case.reasons.items() if tool == "rules"), rule
    assert case.reasons, f"{rule}: no tool checks it"
    for tool, text in case.reasons.items():
        r = _result(runs, ("past", rule, tool))
        assert r.count > 0 and any(text in why for why in r.reasons), r.line()
        assert all(text in why for why in r.reasons), r.line()
        with pytest.raises(drc.DrcError):
            drc.gate(r.count)


def test_every_drawer_rule_has_a_case():
    """The rules the rail-anchored drawer adds to the template's (etchsizer.layout.rowcell)."""
    drawn = {"polylicon_diff_space", "polylicon_pdiff_space", "npc_space", "npc_difflicon_space",
             "npc_licon_enclosure", "poly_diff_space", "met1_space", "met1_mcon_enclosure",
             "met1_mcon_enclosure_dir", "li_space", "poly_space"}
    assert drawn <= {case.key for case in PLANTED.values()}


# ------------------------------------------------------------------ the damages land where meant (no tool run)
def _on(d, layer, net=None):
    return [r for r in d.on(layer) if net is None or r.net == net]


def test_gap_damages_land_where_meant():
    cell = C.get("lat_p_1")
    ru, rails, levels = S.spec()["rules"], S.spec()["template"]["rail_met1"], D.level_y(cell)
    y_store = levels[_level(cell, STORE)]
    d = _rail_gap("ground")(cell, 0.135)
    assert min(r.y0 for r in _on(d, "met1", STORE)) == pytest.approx(rails[SUPPLY["ground"]][1] + 0.135)
    d = _rail_gap("power")(cell, 0.135)
    assert max(r.y1 for r in _on(d, "met1", STORE)) == pytest.approx(rails[SUPPLY["power"]][0] - 0.135)
    p_net, _ = _split_gate_nets(cell)
    d = _split_gap(cell, 0.205)
    jog_top = levels[cell.stick.jogs[0].level] + ru["poly_width"] / 2
    assert min(r.y0 for r in _on(d, "poly", p_net) if r.y0 > jog_top) == pytest.approx(jog_top + 0.205)
    d = PLANTED["licon.14"].damage(cell, 0.185)
    licon_bottom = y_store - ru["licon_size"] / 2
    (x_licon,) = [r for r in _on(d, "licon", STORE) if abs((r.y0 + r.y1) / 2 - y_store) < 1e-9]
    below = [r for r in _on(d, "diff") if r.x0 < x_licon.x1 and r.x1 > x_licon.x0 and r.y1 < licon_bottom]
    assert max(r.y1 for r in below) == pytest.approx(licon_bottom - 0.185)
    d = PLANTED["npc.2"].damage(cell, 0.265)
    (a, b) = sorted(_on(d, "npc"), key=lambda r: r.x0)
    assert b.x0 - a.x1 == pytest.approx(0.265)
    d = PLANTED["licon.4"].damage(cell, 0.085)
    (store_n,) = [r for r in _on(d, "licon", STORE) if r.y1 < min(levels.values())]    # X's n diffusion contact
    assert min(r.y0 for r in _on(d, "npc")) == pytest.approx(store_n.y1 + 0.085)


def test_enclosure_damages_land_where_meant():
    cell = C.get("lat_p_1")
    y_store = D.level_y(cell)[_level(cell, STORE)]
    d = PLANTED["m1.5"].damage(cell, 0.055)
    (via,) = [r for r in _on(d, "mcon", STORE) if abs((r.y0 + r.y1) / 2 - y_store) < 1e-9]
    assert max(r.x1 for r in _on(d, "met1", STORE)) == pytest.approx(via.x1 + 0.055)
    d = PLANTED["m1.4"].damage(cell, 0.025)
    over = [r for r in _on(d, "met1", STORE) if r.x0 < via.x0 and r.x1 > via.x1]
    assert [r.y1 for r in over] == [pytest.approx(via.y1 + 0.025)]
    d = PLANTED["licon.15"].damage(cell, 0.095)
    (licon,) = [r for r in _on(d, "licon", STORE) if abs((r.y0 + r.y1) / 2 - y_store) < 1e-9]
    (npc,) = [r for r in _on(d, "npc") if r.x0 < licon.x0 and r.x1 > licon.x1 and r.y0 < licon.y0]
    assert npc.x1 == pytest.approx(licon.x1 + 0.095)
    assert {n.layer for n in _on(d, "npc")} == {"npc"} and not d.polygons     # all npc taken as rects


def test_lvs_damages_land_where_meant():
    cell = C.get("lat_p_1")
    ru = S.spec()["rules"]
    drawn = D.drawing(cell)
    data, enable = cell.latch.data, cell.latch.enable
    d = D.swap_pins(cell, data, enable)
    where = {text: (x, y) for _, text, x, y in drawn.labels}
    assert {text: (x, y) for _, text, x, y in d.labels if text in (data, enable)} == \
        {data: where[enable], enable: where[data]}
    d = D.cut_jumper(cell, STORE, "p")
    mid = S.spec()["template"]["row_height"] / 2
    (via,) = [r for r in _on(d, "mcon", STORE) if (r.y0 + r.y1) / 2 > mid]
    column = sorted((r for r in _on(d, "met1", STORE) if r.x0 <= via.x0 and r.x1 >= via.x1), key=lambda r: r.y0)
    assert len(column) == 3                       # the branch, the piece left on it, the contact's piece
    top, rest = column[-1], column[:-1]
    assert top.y0 - max(r.y1 for r in rest) == pytest.approx(ru["met1_space"])
    assert top.y0 <= via.y0 - ru["met1_mcon_enclosure_dir"] + 1e-9 and top.y1 >= via.y1
    d = D.drop_licons(cell, Pick("licon", net=data, on="poly"))
    assert not _on(d, "licon", data) and len(d.on("licon")) == len(drawn.on("licon")) - 1


@pytest.mark.parametrize("damage", [
    lambda c: D.set_gap(c, Pick("met1", net=STORE), Pick("met1", net="nonet"), 0.14),      # nothing to face
    lambda c: D.set_gap(c, Pick("met1", net=STORE), Pick("met1", net=SUPPLY["ground"]), 0.14, axis="x"),
    lambda c: D.drop_licons(c, Pick("mcon", net=STORE)),                                 # not a contact
    lambda c: D.drop_licons(c, Pick("licon", net=STORE, level="nolevel")),
    lambda c: D.swap_pins(c, c.latch.data, c.latch.data),
    lambda c: D.swap_pins(c, c.latch.data, "nopin"),
    lambda c: D.cut_jumper(c, "Q", "p"),                                                  # Q has no met1 jumper
    lambda c: _jumper_via("sideways")(c, 0.03),
], ids=["no-facing", "wrong-axis", "not-licon", "no-level", "same-pin", "no-pin", "no-jumper", "bad-side"])
def test_damage_refuses_what_does_not_apply(damage):
    with pytest.raises(D.DamageError):
        damage(C.get("lat_p_1"))


def test_levels_need_the_rail_drawer():
    with pytest.raises(D.DamageError):
        D.level_y(C.get("inv_1"))
