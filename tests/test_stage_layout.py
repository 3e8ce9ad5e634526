"""NAND2 and NOR2 stages of the logical-effort engine, drawn by the stick drawer: DRC-, LVS- and
extraction-clean at the device minimum widths, at the row's largest fingers, between them and at
the unit widths the engine fits them at (data/le_fit.yaml);
sticks the drawer must refuse, and damaged copies LVS must catch.

Time: every GDS is written first and every DRC, LVS and extraction run of the module goes through one
pool (tests/pooled.py, one thread a run); each test reads its own results."""
import dataclasses

import pytest

from etchsizer import spec as S
from etchsizer.cell import model_name
from etchsizer.cells.nand2 import nand2
from etchsizer.cells.nor2 import nor2
from etchsizer.layout import stick as L
from etchsizer.le import stages, table as T
from etchsizer.schematic import netlist
from etchsizer.signoff import damage as D
from etchsizer.signoff import drc, lvs
from etchsizer.signoff import extract as X

import pooled

STAGES = {"nand2": nand2, "nor2": nor2}
WIDTH_SETS = ("min", "mid", "max", "unit")
CASES = [(s, w) for s in STAGES for w in WIDTH_SETS]
CASE_IDS = [f"{s}-{w}" for s, w in CASES]
KINDS = {"n": "nfet", "p": "pfet"}


def _grid():
    return S.spec()["devices"]["width_grid"]


def widths(which: str) -> dict:
    """{row kind: finger width}: the device minimum, the row's largest finger, or the grid point between."""
    low = {k: S.spec()["devices"][dev]["w_min"] for k, dev in KINDS.items()}
    high = L.finger_limits()
    return {"min": low, "max": high,
            "mid": {k: S.snap((low[k] + high[k]) / 2, _grid()) for k in KINDS}}[which]


def stage(name: str, which: str):
    """The stage at one width set, named apart per set so that one deck can hold them all."""
    if which == "unit":
        seed = T.load()["seed"]
        units = stages.unit_widths(name, seed["wn"], seed["wp"])[0]
        return STAGES[name](units["MNA"], units["MPA"], func=f"le_{name}_{which}").validate()
    w = widths(which)
    return STAGES[name](w["n"], w["p"], func=f"le_{name}_{which}").validate()


def test_width_sets_are_distinct():
    for k in KINDS:
        assert widths("min")[k] < widths("mid")[k] < widths("max")[k]


# ------------------------------------------------------------------ the records
@pytest.mark.parametrize("name,expr", [("nand2", "~(A&B)"), ("nor2", "~(A|B)")])
def test_stage_record(name, expr):
    w = widths("mid")
    cell = STAGES[name](w["n"], w["p"])      # every device takes its row's width, one finger
    assert cell.func == f"le_{name}" and cell.inputs == ("A", "B") and cell.outputs == ("Y",)
    assert cell.logic == {"Y": expr}
    assert sorted((d.kind, d.w, d.nf) for d in cell.devices) == [("n", w["n"], 1)] * 2 + [("p", w["p"], 1)] * 2


# ------------------------------------------------------------------ drawn rules (geometry, no tool)
@pytest.mark.parametrize("name", STAGES)
def test_inner_node_has_no_contact_or_li(name):
    cell = stage(name, "mid")
    inner = L.stack_nodes(cell)
    assert len(inner) == 1 and not inner & set(cell.ports)
    d = L.draw(cell)
    assert not [r for r in d.rects if r.net in inner]


@pytest.mark.parametrize("name", STAGES)
def test_track_columns_reach_the_track(name):
    """Each end column of Y's track has Y on one row only; that row's strap overlaps the track."""
    cell = stage(name, "mid")
    d = L.draw(cell)
    y0, y1 = S.spec()["stick"]["channel_li_y"]
    net, c0, c1 = cell.stick.channel_tracks[0]
    for col in (c0, c1):
        x = L.column_x(2 * col, len(cell.stick.n_row))
        on = [row[2 * col] == net for row in (cell.stick.n_row, cell.stick.p_row)]
        assert sum(on) == 1
        assert any(r.net == net and r.x0 < x < r.x1 and r.y0 <= y0 and r.y1 >= y1 for r in d.on("li1"))


# ------------------------------------------------------------------ sticks the drawer refuses
def _with_stick(cell, **changes):
    return dataclasses.replace(cell, stick=dataclasses.replace(cell.stick, **changes))


@pytest.mark.parametrize("name", STAGES)
def test_pad_beside_another_gate_refused(name):
    cell = stage(name, "mid")
    with pytest.raises(L.StickError, match="contact of B at column 2 sits beside another gate"):
        L.draw(_with_stick(cell, gate_contacts={"A": 0, "B": 1}))


def _wide(cell, contacts):
    """The stage's stick with two more empty columns on the right, pads where asked."""
    return _with_stick(cell, n_row=cell.stick.n_row + (None, None), p_row=cell.stick.p_row + (None, None),
                       gate_contacts=contacts)


@pytest.mark.parametrize("name", STAGES)
def test_bar_crossing_another_gate_refused(name):
    """A's pad in the last column: its bar would run over B's gate and B's pad."""
    cell = stage(name, "mid")
    with pytest.raises(L.StickError, match="poly bar of A .* crosses or nears gate column 3"):
        L.draw(_wide(cell, {"A": 4, "B": 3}))


@pytest.mark.parametrize("name", STAGES)
def test_bar_over_empty_columns_draws(name):
    """The same wide stick with B's pad in the last column: its bar passes only empty columns."""
    cell = stage(name, "mid")
    d = L.draw(_wide(cell, {"A": 0, "B": 4}))
    bar = max((r for r in d.on("poly") if r.net == "B"), key=lambda r: r.x1 - r.x0)
    assert bar.x1 > L.column_x(8, len(cell.stick.n_row) + 2)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("name", STAGES)
def test_finger_limit_edges(name, kind):
    """A finger one grid step past the row's limit is refused; exactly at the limit it draws."""
    low, limit = widths("min"), L.finger_limits()[kind]
    at = {**low, kind: limit}
    past = {**low, kind: round(limit + _grid(), 6)}
    L.draw(STAGES[name](at["n"], at["p"]))
    with pytest.raises(L.StickError, match=f"exceeds the {limit} um a {kind} row holds"):
        L.draw(STAGES[name](past["n"], past["p"]))


# ------------------------------------------------------------------ sign-off of each width set
@pytest.fixture(scope="module")
def stage_dir(build_dir):
    return build_dir / "stages"


@pytest.fixture(scope="module")
def stage_gds(stage_dir):
    return {case: drc.cell_gds(stage(*case), stage_dir / "gds") for case in CASES}


@pytest.fixture(scope="module")
def runs(stage_gds, damaged, stage_dir):
    """Every tool run of the module, through one pool: each stage alone in the library cells' contexts
    (every DRC tool), its LVS and its RC extraction; each damaged copy's LVS, the track cut's Magic DRC."""
    jobs = {}
    for case, path in stage_gds.items():
        cell = stage(*case)
        jobs.update(pooled.drc_jobs(("drc", *case), {cell.name: path}, stage_dir / "drc" / cell.name))
        jobs[("lvs", *case)] = (lvs.lvs, cell, path, stage_dir / "lvs" / cell.name)
        jobs[("rcx", *case)] = (X.extract_cell, cell, stage_dir / "rcx")
    for (name, what), gds in damaged.items():
        cell = stage(name, DAMAGE_WIDTHS)
        jobs[("damage", name, what)] = (lvs.lvs, cell, gds, gds.parent)
        if what == "track_cut":
            jobs.update(pooled.drc_jobs(("track_cut", name), {cell.name: gds},
                                        stage_dir / "damage" / f"{name}_track_cut_drc", contexts=("taps",),
                                        tools=("magic",)))
    return pooled.run(jobs)


@pytest.mark.parametrize("tool", list(drc.TOOLS))
@pytest.mark.parametrize("context", drc.CONTEXTS)
@pytest.mark.parametrize("name,which", CASES, ids=CASE_IDS)
def test_stage_drc_clean(runs, name, which, context, tool):
    r = pooled.result(runs, ("drc", name, which, context, tool))
    assert r.count == 0 and r.reasons == {}, r.line()
    drc.gate(r.count)


@pytest.mark.parametrize("name,which", CASES, ids=CASE_IDS)
def test_stage_lvs_matches(runs, name, which):
    cell = stage(name, which)
    r = pooled.result(runs, ("lvs", name, which))
    assert r.ok, r.line()
    assert [v.tag for v in r.verdicts] == ["kit", "fingers"] and all(v.ok for v in r.verdicts)
    want = {}
    for dev in cell.devices:
        m = model_name(dev.kind, dev.w, cell.pfet)
        want[m] = want.get(m, 0) + dev.nf
    assert r.layout_models == want
    lvs.require_match(r)


def _stack_gates_swapped(cell):
    """The cell with the gates of its series stack's two devices exchanged (A at Y's end, B at the rail's)."""
    inner = L.stack_nodes(cell)
    stack = [d for d in cell.devices if {d.d, d.s} & inner]
    assert len(stack) == 2 and {d.g for d in stack} == {"A", "B"}
    swap = {stack[0].name: stack[1].g, stack[1].name: stack[0].g}
    return dataclasses.replace(cell, devices=tuple(
        dataclasses.replace(d, g=swap[d.name]) if d.name in swap else d for d in cell.devices))


@pytest.mark.parametrize("name,which", CASES, ids=CASE_IDS)
def test_lvs_against_swapped_stack_fails(runs, name, which):
    cell = stage(name, which)
    r0 = pooled.result(runs, ("lvs", name, which))
    work = r0.layout_spice.parent / "swapped"
    work.mkdir(parents=True, exist_ok=True)
    sch = work / "swapped.spice"
    sch.write_text(netlist.spice(_stack_gates_swapped(cell)))
    r = lvs.lvs(cell, None, work, schematic=sch, layout=r0.layout_spice)
    assert not r.ok and all(not v.ok for v in r.verdicts), r.problems
    with pytest.raises(lvs.LvsError):
        lvs.require_match(r)


# ------------------------------------------------------------------ damaged copies LVS must catch
DAMAGE = {"inner_node_cut": D.cut_stack_node, "track_cut": D.cut_track}
DAMAGE_WIDTHS = "mid"


@pytest.fixture(scope="module")
def damaged(stage_dir):
    """(stage, damage) -> gds of the damaged copy, in the damage's own folder."""
    out = {}
    for name in STAGES:
        cell = stage(name, DAMAGE_WIDTHS)
        for what, damage in DAMAGE.items():
            out[(name, what)] = D.write(damage(cell), stage_dir / "damage" / f"{name}_{what}" / f"{cell.name}.gds")
    return out


@pytest.mark.parametrize("what", DAMAGE)
@pytest.mark.parametrize("name", STAGES)
def test_damaged_stage_fails_lvs(runs, name, what):
    r = pooled.result(runs, ("damage", name, what))
    assert not r.ok and all(not v.ok for v in r.verdicts), r.problems
    with pytest.raises(lvs.LvsError):
        lvs.require_match(r)


@pytest.mark.parametrize("name", STAGES)
def test_track_cut_is_drc_clean(runs, name):
    """The track cut is drawn legally: only LVS can catch it, and does (above)."""
    r = pooled.result(runs, ("track_cut", name, "taps", "magic"))
    assert r.count == 0, r.line()


# ------------------------------------------------------------------ RC extraction and DC levels
@pytest.mark.parametrize("name,which", CASES, ids=CASE_IDS)
def test_stage_extracts(runs, name, which):
    cell = stage(name, which)
    rcx = pooled.result(runs, ("rcx", name, which))
    assert rcx.subckt == cell.name and sorted(rcx.ports) == sorted(cell.ports)
    lines = rcx.path.read_text().splitlines()
    assert len([l for l in lines if l.startswith("X")]) == sum(d.nf for d in cell.devices)
    assert any(l.startswith("R") for l in lines) and any(l.startswith("C") for l in lines)


def test_stage_dc_levels(runs, stage_dir):
    """One ngspice run: every extracted stage's Y at its rail with both inputs low, then both high."""
    items = [(pooled.result(runs, ("rcx", *case)), stage(*case)) for case in CASES]
    checks = X.dc_op_check(items, stage_dir / "rcx" / "dc_op")
    assert len(checks) == 2 * len(items)
    assert all(c.ok for c in checks), [c for c in checks if not c.ok]


def test_damage_that_does_not_apply_is_one_clear_error():
    """An inverter has no series stack and no channel track: the damage says so instead of drawing anything."""
    from etchsizer import cells as C
    with pytest.raises(D.DamageError, match="has 0 series-stack nodes"):
        D.cut_stack_node(C.get("inv_4"))
    with pytest.raises(D.DamageError, match="has 0 channel tracks"):
        D.cut_track(C.get("inv_1"))
