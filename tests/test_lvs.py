"""LVS sign-off: Magic extraction vs the Hdl21 schematic through netgen, with every gate's edges.

Time: the module's LVS runs go through one pool (tests/pooled.py, one thread a run), in two rounds:
the runs on a drawn layout, then the schematic variants against the real cells' extractions; each
test reads its own result."""
import dataclasses
import re

import pytest

from etchsizer import cells as C
from etchsizer.signoff import damage as D
from etchsizer.layout import stick as layout
from etchsizer.signoff import lvs
from etchsizer.schematic import netlist
from etchsizer import spec as S
from etchsizer.cell import model_name
from variants import inv_at

import pooled

CELLS = list(C.CATALOGUE)


@pytest.fixture(scope="module")
def lvs_dir(build_dir):
    return build_dir / "lvs"


@pytest.fixture(scope="module")
def drawn(lvs_dir):
    """Every run of the module on a drawn layout, through one pool: LVS of each real cell, of the narrow
    nfets (and one named plainly), of the damaged layouts and of an on-grid width; the cut strap's DRC."""
    jobs = {}
    for f in CELLS:
        jobs[("real", f)] = pooled.job(_lvs_job, C.get(f), lvs_dir / f)
    for which in _narrow_widths():
        jobs[("narrow", which)] = pooled.job(_narrow_job, lvs_dir, which)
    jobs[("narrow_wrong",)] = pooled.job(_narrow_wrong_job, lvs_dir)
    for func, name, damage in DAMAGE:
        jobs[("damage", func, name)] = pooled.job(_damage_job, lvs_dir, func, name, damage)
    cell = C.get("inv_4")
    work = lvs_dir / "damage" / "cut_drc"
    gds = D.write(D.cut_strap(cell, "Y", "n", -1), work / f"{cell.name}.gds")
    jobs.update(pooled.drc_jobs(("cut_drc",), {cell.name: gds}, work, contexts=("taps",), tools=("magic",)))
    jobs[("on_grid",)] = pooled.job(_lvs_job, inv_at(wn=ON_GRID_WN), lvs_dir / "on_grid")
    return pooled.run(jobs)


def _lvs_job(cell, work):
    """LVS of the cell as drawn, in `work`."""
    return lvs.lvs, cell, layout.write_gds(cell, work / f"{cell.name}.gds"), work


@pytest.fixture(scope="module")
def real(drawn):
    """LVS of each real cell; its extracted netlist is reused by the schematic-variant tests."""
    return {f: pooled.result(drawn, ("real", f)) for f in CELLS}


@pytest.mark.parametrize("func", CELLS)
def test_cell_matches(real, func):
    r = real[func]
    assert r.ok, r.line()
    assert [v.tag for v in r.verdicts] == ["kit", "fingers"] and all(v.ok for v in r.verdicts)
    lvs.require_match(r)


@pytest.mark.parametrize("func", CELLS)
def test_body_terminals_are_ports(real, func):
    sup = S.spec()["library"]["supplies"]
    assert {sup["nwell"], sup["pwell"]} <= set(real[func].layout_ports), real[func].layout_ports


@pytest.mark.parametrize("func", CELLS)
def test_extracted_fingers_and_models(real, func):
    cell = C.get(func)
    want = {}
    for dev in cell.devices:
        m = model_name(dev.kind, dev.w, cell.pfet)
        want[m] = want.get(m, 0) + dev.nf
    assert real[func].layout_models == want


# ------------------------------------------------------------------ narrow nfets under areaid.sc
def _model_of(kind, r):
    return [m for m in r.layout_models if ("nfet" in m) == (kind == "n")]


def _narrow_widths():
    devs = S.spec()["devices"]
    limit, grid = devs["nfet"]["special_below"], devs["width_grid"]
    return {"min": devs["nfet"]["w_min"], "just_below": round(limit - grid, 6), "model_min": devs["nfet"]["model_w_min"]}


def _narrow_job(lvs_dir, which):
    return _lvs_job(inv_at(wn=_narrow_widths()[which]).validate(), lvs_dir / f"narrow_{which}")


@pytest.mark.parametrize("which", ["min", "just_below", "model_min"])
def test_special_nfet_threshold(drawn, which):
    """Magic names nfets under areaid.sc below a width special_nfet_01v8: model_name must agree on
    both sides of the threshold, or the schematic and the extraction disagree."""
    w = _narrow_widths()[which]
    r = pooled.result(drawn, ("narrow", which))
    assert _model_of("n", r) == [model_name("n", w)], f"w={w}: Magic extracts {_model_of('n', r)}"
    assert r.ok, r.line()


def _narrow_wrong_job(lvs_dir):
    """The narrowest nfet's schematic naming it by the plain model."""
    nfet = S.spec()["devices"]["nfet"]
    cell = inv_at(wn=_narrow_widths()["min"]).validate()
    work = lvs_dir / "narrow_wrong"
    gds = layout.write_gds(cell, work / f"{cell.name}.gds")
    wrong = work / "wrong.spice"
    wrong.write_text(netlist.spice(cell).replace(nfet["special_model"], nfet["model"]))
    return lvs.lvs, cell, gds, work, wrong


def test_special_nfet_named_plainly_fails(drawn):
    r = pooled.result(drawn, ("narrow_wrong",))
    assert not r.ok


# ------------------------------------------------------------------ property tolerances
def _variant(cell, kind, **changes):
    devices = tuple(dataclasses.replace(d, **changes) if d.kind == kind else d for d in cell.devices)
    return dataclasses.replace(cell, devices=devices)


def _variant_job(real, func, name, schematic_text):
    """LVS of the real cell's extraction against the schematic text, in a folder of its own."""
    r0 = real[func]
    path = r0.layout_spice.parent / f"{name}.spice"
    path.write_text(schematic_text)
    return lvs.lvs, C.get(func), None, r0.layout_spice.parent / name, path, r0.layout_spice


def _tol(cell, kind, prop):
    dev = next(d for d in cell.devices if d.kind == kind)
    return lvs.kit_tolerances()[model_name(kind, dev.w, cell.pfet)][prop], dev


# netgen compares a layout value a with a schematic value b as 2|a-b|/(a+b) <= tolerance (netcmp.c,
# PropertyMatch; the tolerance is the kit setup's {w 0.01} {l 0.01}). The limit is therefore not
# symmetric: b = a(2+t)/(2-t) wider, a(2-t)/(2+t) narrower. Each case puts that measure 0.1 % of t
# inside or past the tolerance. Such values are off the 5 nm grid, so a Cell cannot carry them
# (netlisting refuses them): they are written into the schematic text directly.
MARGIN = 0.001
EDGES = [(side, inside) for side in (+1, -1) for inside in (True, False)]
EDGE_IDS = [f"{'wider' if s > 0 else 'narrower'}-{'inside' if i else 'past'}" for s, i in EDGES]


def _netgen_measure(a, b):
    return 2 * abs(a - b) / (a + b)


def _edge_value(a, tol, side, inside):
    """Schematic value whose netgen measure against a is tol*(1 -/+ MARGIN), wider (+1) or narrower (-1)."""
    m = tol * (1 - MARGIN if inside else 1 + MARGIN)
    b = float(f"{a * (2 + side * m) / (2 - side * m):.9f}")
    assert (_netgen_measure(a, b) <= tol) == inside and (b > a) == (side > 0), (a, b)   # the written text, not the formula
    return b


def _set_param(text, device, key, value):
    """Set parameter `key` of instance x<device> in Hdl21's SPICE text."""
    block = re.search(rf"^x{device}\n(?:\+.*\n)+", text, re.M)
    assert block, f"no instance x{device} in the schematic text"
    changed, n = re.subn(rf"(?<!\w){key}='[^']*'", f"{key}='{value}'", block.group(0))
    assert n == 1, f"x{device} has {n} '{key}=' parameters"
    return text[:block.start()] + changed + text[block.end():]


def _problems_say_property(r):
    return any("Property errors" in p for p in r.problems)


def _drawn(dev, prop):
    """The value a device is drawn with: its finger width, or the spec's gate length."""
    return dev.w if prop == "w" else S.spec()["devices"]["length"]


def _edge_schematic(func, prop, kind, side, inside):
    """(value, schematic text): one device kind's finger width or gate length at the edge asked."""
    cell = C.get(func)
    tol, dev = _tol(cell, kind, prop)
    value = _edge_value(_drawn(dev, prop), tol, side, inside)
    return value, _set_param(netlist.spice(cell), dev.name, prop, value)


def _edge_job(real, func, prop, kind, side, inside):
    _, text = _edge_schematic(func, prop, kind, side, inside)
    return _variant_job(real, func, f"{prop}_{kind}_{side}_{inside}", text)


def _finger_job(real, func, delta):
    cell = C.get(func)
    dev = next(d for d in cell.devices if d.kind == "n")
    return _variant_job(real, func, f"m_{delta}", _set_param(netlist.spice(cell), dev.name, "m", dev.nf + delta))


def _merged_job(real, func):
    cell = C.get(func)
    dev = next(d for d in cell.devices if d.kind == "p")
    merged = _variant(cell, "p", w=dev.total_w, nf=1)
    return _variant_job(real, func, "merged", netlist.spice(merged))


MERGED = "inv_4"


@pytest.fixture(scope="module")
def variants(real):
    """Every schematic variant against a real cell's extraction, through one pool: the property
    edges, the finger counts off by one, the merged fingers."""
    jobs = {}
    for func in CELLS:
        for prop in ("w", "l"):
            for kind in ("n", "p"):
                for side, inside in EDGES:
                    jobs[("edge", func, prop, kind, side, inside)] = pooled.job(_edge_job, real, func, prop, kind,
                                                                                side, inside)
        for delta in (+1, -1):
            jobs[("fingers", func, delta)] = pooled.job(_finger_job, real, func, delta)
    jobs[("merged",)] = pooled.job(_merged_job, real, MERGED)
    for func in CELLS:
        for a, b in _swapped_pairs(func):
            jobs[("ports", func, a, b)] = pooled.job(_ports_job, real, func, a, b)
    return pooled.run(jobs)


def _swapped_pairs(func) -> list:
    """Two inputs or an input and the output (the first two ports), and the first port with the
    power pin: the pairs LVS runs end to end (every pair is checked without tools below)."""
    ports = C.get(func).ports
    return [(ports[0], ports[1]), (ports[0], "VPWR")]


def _ports_job(real, func, a, b):
    cell = C.get(func)
    return _variant_job(real, func, f"ports_{a}_{b}", D.swap_subckt_ports(netlist.spice(cell), cell.name, a, b))


@pytest.mark.parametrize("side,inside", EDGES, ids=EDGE_IDS)
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("func", CELLS)
def test_property_tolerance_edges(variants, func, prop, kind, side, inside):
    """Schematic finger width or gate length of one device kind 0.1 % of the tolerance inside
    (matches) or past (property error) netgen's limit, in both setups (kit and finger-exact)."""
    value, _ = _edge_schematic(func, prop, kind, side, inside)
    r = pooled.result(variants, ("edge", func, prop, kind, side, inside))
    assert r.ok == inside, (value, r.problems)
    assert _problems_say_property(r) != inside, r.problems
    assert all(v.ok == inside for v in r.verdicts), r.problems


@pytest.mark.parametrize("delta", [+1, -1])
@pytest.mark.parametrize("func", CELLS)
def test_finger_count_off_by_one_fails(variants, func, delta):
    """m one more or one fewer than the drawn fingers (m=0 for inv_1, which no Cell may hold)."""
    r = pooled.result(variants, ("fingers", func, delta))
    assert not r.ok, r.problems


def test_fingers_merged_into_one_wide_device_fails(variants):
    """inv_4's four p fingers against one device of their total width: equal total width, so the kit
    setup alone matches; the finger-exact run must not. (The pfet: its model is the same at every
    width, while a narrow nfet finger is the special model and a merged one is not.)"""
    r = pooled.result(variants, ("merged",))
    kit, fingers = r.verdicts
    assert kit.ok and not fingers.ok and not r.ok, r.problems


# ------------------------------------------------------------------ port order
@pytest.mark.parametrize("func", CELLS)
def test_ports_swapped_in_subckt_line_fail(variants, func):
    """Two ports exchanged in the schematic's `.subckt` line, no device line changed: netgen pairs
    pins by name and matches (both runs), the cell's LVS fails on the order."""
    for a, b in _swapped_pairs(func):
        r = pooled.result(variants, ("ports", func, a, b))
        assert [v.ok for v in r.verdicts] == [True, True], r.problems
        assert not r.ok and any("not in the cell's order" in p for p in r.problems), r.problems
        with pytest.raises(lvs.LvsError):
            lvs.require_match(r)


@pytest.mark.parametrize("func", CELLS)
def test_every_port_pair_swapped_is_an_order_problem(func, tmp_path):
    """The order check alone, every pair of ports of the cell (no tool run): each swap is named, the
    cell's own schematic has none."""
    cell = C.get(func)
    text = netlist.spice(cell)
    (tmp_path / "own.spice").write_text(text)
    assert lvs.port_order_problems(tmp_path / "own.spice", cell) == []
    for i, a in enumerate(cell.ports):
        for b in cell.ports[i + 1:]:
            path = tmp_path / f"{a}_{b}.spice"
            path.write_text(D.swap_subckt_ports(text, cell.name, a, b))
            (problem,) = lvs.port_order_problems(path, cell)
            assert f"{a} for {b}" in problem and f"{b} for {a}" in problem, problem


def test_port_dropped_or_added_is_an_order_problem(tmp_path):
    cell = C.get("lat_p_1")
    text = netlist.spice(cell)
    for name, changed in {"dropped": text.replace("+ D GATE Q", "+ GATE Q", 1),
                          "added": text.replace("+ D GATE Q", "+ D GATE Q QN", 1)}.items():
        assert changed != text, "the schematic text changed its form"
        path = tmp_path / f"{name}.spice"
        path.write_text(changed)
        assert lvs.port_order_problems(path, cell), name


# ------------------------------------------------------------------ damaged layouts
DAMAGE = [
    ("inv_1", "no_ndrain_contact", lambda c: D.drop_contacts(c, "Y", "n")),     # the only contact of Y's n drain
    ("inv_1", "no_gate_contact", lambda c: D.drop_contacts(c, "A", "gate")),    # the only contact of A
    ("inv_4", "no_gate_contact", lambda c: D.drop_contacts(c, "A", "gate")),
    ("inv_4", "finger_drain_cut", lambda c: D.cut_strap(c, "Y", "n", -1)),      # one finger pair's drain cut off
    ("inv_1", "drain_strap_cut", lambda c: D.cut_strap(c, "Y", "p", 0)),
]


def _damage_job(lvs_dir, func, name, damage):
    cell = C.get(func)
    work = lvs_dir / "damage" / f"{func}_{name}"
    return lvs.lvs, cell, D.write(damage(cell), work / f"{cell.name}.gds"), work


@pytest.mark.parametrize("func,name,damage", DAMAGE, ids=[f"{f}-{n}" for f, n, _ in DAMAGE])
def test_damaged_layout_fails(drawn, func, name, damage):
    r = pooled.result(drawn, ("damage", func, name))
    assert not r.ok
    assert all(not v.ok for v in r.verdicts), r.problems
    with pytest.raises(lvs.LvsError):
        lvs.require_match(r)


def test_cut_strap_leaves_drc_clean_layout(drawn):
    """The inner-node cut is drawn legally: only LVS can catch it, so LVS must."""
    r = pooled.result(drawn, ("cut_drc", "taps", "magic"))
    assert r.count == 0, r.line()


# ------------------------------------------------------------------ report parsing
PASS = "Cell pin lists are equivalent.\nDevice classes x and x are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n"


def test_parse_report_pass():
    assert lvs.parse_report(PASS) == []


@pytest.mark.parametrize("text", [
    PASS + "Property errors were found.\n",
    PASS.replace("Circuits match uniquely.", "Netlists do not match."),
    PASS.replace("Circuits match uniquely.", "Circuits match correctly."),
    PASS.replace("Circuits match uniquely.", "Top level cell failed pin matching."),
    PASS.replace("Cell pin lists are equivalent.", "Cell pin lists for x and x altered to match."),
    PASS.replace("Final result: Circuits match uniquely.", ""),
    "",
])
def test_parse_report_failures(text):
    assert lvs.parse_report(text)


def test_kit_tolerances_read_from_setup():
    tol = lvs.kit_tolerances()
    for kind in ("nfet", "pfet"):
        model = S.spec()["devices"][kind]["model"]
        assert set(tol[model]) == {"w", "l"} and all(0 < v < 1 for v in tol[model].values())


# ------------------------------------------------------------------ widths validated before netlisting and LVS
OFF_GRID_WN = 0.552        # off the 5 nm grid: a drawer that snapped it would draw 0.55
ON_GRID_WN = 0.555
REFUSED = r"es_sc_hd__inv_1: device MN \(nfet\) width 0.552 um is off the 0.005 um grid"


@pytest.mark.parametrize("step", ["module", "spice", "write"])
def test_netlist_refuses_off_grid_width(step, tmp_path):
    cell = inv_at(wn=OFF_GRID_WN)
    out = tmp_path / "off_grid.spice"
    run = {"module": lambda: netlist.module(cell), "spice": lambda: netlist.spice(cell),
           "write": lambda: netlist.write(cell, out)}[step]
    with pytest.raises(S.SpecError, match=REFUSED):
        run()
    assert not out.exists()


def test_netlist_refuses_width_below_minimum():
    nfet = S.spec()["devices"]["nfet"]
    cell = inv_at(wn=round(nfet["w_min"] - S.spec()["devices"]["width_grid"], 6))
    with pytest.raises(S.SpecError, match=r"device MN \(nfet\).*below the minimum"):
        netlist.spice(cell)


def test_lvs_refuses_off_grid_width(real, lvs_dir):
    """Even with a schematic file given, LVS of a cell whose widths the grid would change is refused
    before any tool runs."""
    r0 = real["inv_1"]
    work = lvs_dir / "off_grid"
    with pytest.raises(S.SpecError, match=REFUSED):
        lvs.lvs(inv_at(wn=OFF_GRID_WN), r0.layout_spice.parent / "es_sc_hd__inv_1.gds", work,
                schematic=r0.schematic, layout=r0.layout_spice)
    assert not work.exists()                               # refused before any folder or tool


def test_on_grid_width_matches(drawn):
    """A width off the unit sizes but on the 5 nm grid is drawn as asked and matches."""
    r = pooled.result(drawn, ("on_grid",))
    assert r.ok, r.line()
    widths = {float(m) for m in re.findall(r"\bw=([0-9.]+)", r.layout_spice.read_text())}
    assert ON_GRID_WN in widths, widths                    # Magic extracted the width asked for
