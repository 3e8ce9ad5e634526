"""The clocked-storage-element bench (etchsizer.sim.cse): its decisions on made-up waveforms at
and just past each of its limits, then its behaviour on our latch at one corner: the sweep is as
long as the spec says, failures sit after the closing edge, the minimum D-Q is on its plateau, the
energy cycles order as a latch's must, the FO4 slope is simulated once per corner, and a kit latch
runs on the same bench. The planted faults the bench must catch (D and the clock pin swapped, the
keeper cut, the input stage halved) are in tests/test_latch_faults.py.

Time: our latch's bench and the kit latch's at tt are among the session's bench runs (the cse_runs
fixture of tests/conftest.py, in a pool of its own). The tests here ask for those runs first; a process
runs each distinct bench once (cse.result_key: the netlist's text, not its folder, the instance, the
latch record, the corner and the settings), so the benches below give the pool's results."""
import dataclasses
import json

import numpy as np
import pytest

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import cse, cse_deck, fo4
from etchsizer.sim import ngspice as sim
from etchsizer.sim import sweep as sw
from etchsizer.sim.cse_deck import Bench, Point, plan
from etchsizer.signoff.extract import kit_counterpart
from etchsizer.views import liberty as lb

CFG = S.spec()["cse_bench"]
CORNER = "tt"
VDD = S.corner(CORNER)["vdd"]
SETTLE = S.spec()["characterisation"]["fo4_settle"] * VDD
MID = S.spec()["characterisation"]["delay_threshold"] * VDD
JUST = 1e-3                        # a hair inside or past a limit (0.1 %)


# --------------------------------------------------------------------------- made-up waveforms
def _trace(q_points, d_at=3.5):
    """A lat_p-style cycle on a 1 ps grid: clock open 0-4 ns and again from 8 ns, D rising at
    `d_at`, Q through the (ns, V) points given."""
    t = np.arange(0.0, 10.0, 0.001)
    ramp = lambda at, up: np.clip((t - at) / 0.05 + 0.5, 0, 1) if up else 1 - np.clip((t - at) / 0.05 + 0.5, 0, 1)
    ck = VDD * np.where(t < 6, ramp(4.0, False), ramp(8.0, True))
    d = VDD * ramp(d_at, True)
    qt, qv = zip(*q_points)
    return {"t": t, "ck": ck, "d": d, "q": np.interp(t, qt, qv)}


TIMES = sw.CycleTimes(start=0.0, d_edge=3.5, close=4.0, next_open=8.0, end=9.85, lead=0.1, window=2.0)


def _classify(q_points):
    return sw.classify(_trace(q_points), Point("rise", 0.5), TIMES, 1, VDD, CFG, SETTLE, MID)


def _q_step(at):
    """Q rising through 50 % at `at` ns."""
    return [(0, 0), (at - 0.02, 0), (at + 0.02, VDD), (10, VDD)]


@pytest.mark.parametrize("side, failed", [(-JUST, False), (JUST, True)])
def test_runaway_bound_just_inside_passes_just_past_fails(side, failed):
    r = _classify(_q_step(TIMES.close + CFG["runaway"] * (1 + side)))
    assert r.failed is failed
    assert r.reason == ("late" if failed else "")
    assert r.clk_q == pytest.approx(CFG["runaway"] * (1 + side), abs=1e-6)


def test_q_only_after_the_next_opening_is_a_runaway():
    r = _classify(_q_step(TIMES.next_open + 0.3))
    assert (r.failed, r.reason, r.held) == (True, "runaway", True)
    assert r.clk_q > TIMES.next_open - TIMES.close


def test_no_q_edge_at_all_is_a_missing_measure_not_an_error():
    r = _classify([(0, 0), (10, 0)])
    assert (r.failed, r.reason, r.dq, r.clk_q) == (True, "missing", None, None)


@pytest.mark.parametrize("side, held", [(-JUST, True), (JUST, False)])
def test_hold_excursion_just_inside_holds_just_past_does_not(side, held):
    peak = CFG["push_out"] * VDD * (1 + side)
    r = _classify([(0, 0), (4.2, 0), (4.4, peak), (4.8, 0), (10, 0)])
    assert r.failed and r.held is held


@pytest.mark.parametrize("side, still_between", [(-JUST, False), (JUST, True)])
def test_q_left_still_off_its_rail_is_a_floating_node(side, still_between):
    off = SETTLE * (1 + side)
    r = _classify([(0, 0), (4.2, 0), (4.4, off), (10, off)])
    assert sw.floating(r, VDD, SETTLE) is still_between
    assert r.held is not still_between


def test_q_moving_off_its_rail_is_regeneration_not_a_floating_node():
    r = _classify([(0, 0), (4.2, 0), (5.5, 0.01), (7.9, 0.2), (10, 0.3)])
    assert sw.rail_of(r.q_end, VDD, SETTLE) is None
    assert not sw.floating(r, VDD, SETTLE)


def _point(offset, dq, held=False, edge="rise"):
    return sw.PointResult(Point(edge, offset), offset, dq, None, dq is None, "", held, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("side, ok", [(-JUST, True), (JUST, False)])
def test_setup_push_out_just_inside_is_on_the_plateau_just_past_is_not(side, ok):
    flat = 0.2
    assert sw.setup_ok(_point(0.1, flat * (1 + CFG["push_out"]) * (1 + side)), flat, CFG["push_out"]) is ok


def test_brackets_straddle_the_first_change_from_the_plateau_side():
    pts = [_point(0.3, 0.2), _point(0.2, 0.2), _point(0.1, 0.5), _point(0.0, None, held=False),
           _point(-0.1, None, held=True), _point(-0.2, None, held=True)]
    setup = sw.setup_bracket(pts, "rise", 0.2, CFG["push_out"], "here")
    hold = sw.hold_bracket(pts, "rise", "here")
    assert (setup.good.offset, setup.bad.offset) == (0.2, 0.1)
    assert (hold.good.offset, hold.bad.offset) == (-0.1, 0.0)
    assert setup.middle().offset == pytest.approx(0.15) and hold.middle().offset == pytest.approx(-0.05)
    assert (setup.value, hold.value) == (0.2, 0.1)


def test_a_sweep_that_starts_off_its_plateau_or_ends_unheld_is_an_error():
    with pytest.raises(cse.BenchError, match="plateau"):
        sw.setup_bracket([_point(0.3, 0.5), _point(0.2, 0.2)], "rise", 0.2, CFG["push_out"], "here")
    with pytest.raises(cse.BenchError, match="does not hold"):
        sw.hold_bracket([_point(0.3, 0.2), _point(-0.2, None, held=False)], "rise", "here")


# --------------------------------------------------------------------------- the deck
@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("cse")


@pytest.fixture(scope="module")
def ref(root):
    return cse.reference(root / "reference")


@pytest.fixture(scope="module")
def lat_p():
    return C.get("lat_p_1")


def test_every_inverter_well_is_on_its_stage_supply(ref, lat_p, root):
    dut = lb.dut(lat_p, root / "deck", "schematic")
    slope = cse.fo4_slope(CORNER, ref, root)
    text = cse_deck.deck(Bench(dut, lat_p.latch, ref, CORNER), {4: plan([], True, slope)}, slope)
    ports = [p.upper() for p in ref.ports]
    rows = [line.split() for line in text.splitlines() if line.startswith("xf4_") and "_dut " not in line]
    assert len(rows) == 8                       # two drivers, their dummies and loads, two load stages
    for row in rows:
        nets = dict(zip(ports, row[1:]))
        assert nets["VPB"] == nets["VPWR"] != "vdd"


def test_ports_that_do_not_fit_the_latch_are_refused(ref, lat_p, root):
    dut = lb.dut(lat_p, root / "deck", "schematic")
    wrong = dataclasses.replace(lat_p.latch, enable="CLK")
    with pytest.raises(cse.BenchError, match="ports"):
        cse.bench(dut, wrong, CORNER, root / "wrong", ref=ref, cache=root)


# --------------------------------------------------------------------------- the FO4 pre-simulation
def test_fo4_pre_simulation_runs_once_per_corner(ref, root, monkeypatch, tmp_path):
    runs = []
    real = fo4.fo4
    monkeypatch.setattr(cse.fo4, "fo4", lambda *a, **k: runs.append(a[2]) or real(*a, **k))
    monkeypatch.setattr(cse, "_SLOPES", {})
    first = cse.fo4_slope("ss", ref, tmp_path)
    assert cse.fo4_slope("ss", ref, tmp_path) == first and runs == ["ss"]
    monkeypatch.setattr(cse, "_SLOPES", {})                     # a second process: the JSON cache
    assert cse.fo4_slope("ss", ref, tmp_path) == first and runs == ["ss"]
    assert cse.fo4_slope("ff", ref, tmp_path) != first and runs == ["ss", "ff"]
    assert len(json.loads((tmp_path / "fo4_slope.json").read_text())) == 2
    changed = tmp_path / "changed.spice"                        # another netlist: its own entry
    changed.write_text(ref.netlist.read_text() + "* changed\n")
    cse.fo4_slope("ss", dataclasses.replace(ref, netlist=changed), tmp_path)
    assert runs == ["ss", "ff", "ss"]


def test_a_process_runs_each_distinct_bench_once(ref, lat_p, root, monkeypatch, tmp_path):
    """The same netlist text in another folder gives the first run's results; another netlist text,
    corner, sweep, port order on the instance (D and the clock pin exchanged; the reference inverter's
    ports) or latch record runs again; a run that raises is not kept."""
    runs = []

    def fake(dut, latch, corner, folder, fanouts, ref_, cache, sweep):
        runs.append((dut.netlist.name, corner, dut.ports, latch))
        if "raise" in dut.netlist.read_text():
            raise cse.BenchError("planted")
        return [len(runs)]
    monkeypatch.setattr(cse, "_run_bench", fake)
    monkeypatch.setattr(cse, "_RESULTS", {})
    dut = lb.dut(lat_p, root / "memo", "schematic")
    copy = tmp_path / "copy.spice"
    copy.write_text(dut.netlist.read_text())
    same = dataclasses.replace(dut, netlist=copy)
    assert cse.bench(dut, lat_p.latch, CORNER, ref=ref) == cse.bench(same, lat_p.latch, CORNER, ref=ref) == [1]
    assert cse.bench(dut, lat_p.latch, "ss", ref=ref) == [2]
    assert cse.bench(dut, lat_p.latch, CORNER, ref=ref, sweep={**CFG["sweep"], "points": 3}) == [3]
    lt = lat_p.latch
    swap = {lt.data: lt.enable, lt.enable: lt.data}
    swapped = dataclasses.replace(dut, ports=tuple(swap.get(p, p) for p in dut.ports))
    assert swapped.ports != dut.ports and sorted(swapped.ports) == sorted(dut.ports)
    assert cse.bench(swapped, lt, CORNER, ref=ref) == cse.bench(swapped, lt, CORNER, ref=ref) == [4]
    other = dataclasses.replace(lt, active=1 - lt.active)
    assert cse.bench(dut, other, CORNER, ref=ref) == [5]
    assert [(r[2], r[3]) for r in runs[-2:]] == [(swapped.ports, lt), (dut.ports, other)]
    turned = dataclasses.replace(ref, ports=tuple(reversed(ref.ports)))
    assert cse.bench(dut, lt, CORNER, ref=turned) == [6]
    changed = tmp_path / "changed.spice"
    changed.write_text(dut.netlist.read_text() + "* raise\n")
    bad = dataclasses.replace(dut, netlist=changed)
    for _ in range(2):
        with pytest.raises(cse.BenchError):
            cse.bench(bad, lat_p.latch, CORNER, ref=ref)
    assert [r[0] for r in runs] == [dut.netlist.name] * 6 + ["changed.spice", "changed.spice"]


# --------------------------------------------------------------------------- our latch at tt
def _bench(cell, root, ref, name, source="schematic"):
    dut = lb.dut(cell, root / name, source)
    return cse.bench(dut, cell.latch, CORNER, root / name / "run", ref=ref, cache=root)[0]


@pytest.fixture(scope="module")
def extracted(cse_runs, lat_p, root, ref):
    return _bench(lat_p, root, ref, "extracted", source="extracted")


def test_the_bench_reads_an_extraction(extracted, root):
    text = (root / "extracted" / "rcx" / f"{extracted.cell}.rcx.spice").read_text()
    assert extracted.source == "extracted" and any(line.startswith("C") for line in text.splitlines())


def test_sweep_is_bounded_by_its_spec_count(extracted):
    for edge in ("rise", "fall"):
        assert len(cse.sweep_data(extracted, edge)) == CFG["sweep"]["points"]
    refined = [r for r in extracted.points if r.point.search != "sweep"]
    assert len(refined) == 4 * CFG["refine"] and len(extracted.seconds["refine"]) == CFG["refine"]


def test_failures_where_d_is_after_the_closing_edge_and_not_before(extracted):
    for edge, setup in (("rise", extracted.setup_rise), ("fall", extracted.setup_fall)):
        rows = cse.sweep_data(extracted, edge)
        after = [failed for _, offset, _, _, failed in rows if offset < 0]
        before = [failed for _, offset, _, _, failed in rows if offset > setup]
        assert after and all(after)
        assert before and not any(before)
        late = [r for r in extracted.points if r.point.edge == edge and r.point.search == "sweep" and r.offset < 0]
        assert all(r.reason == "runaway" and r.held for r in late)


def test_minimum_dq_lies_on_the_plateau(extracted):
    for edge, flat, setup in (("rise", extracted.dq_rise, extracted.setup_rise),
                              ("fall", extracted.dq_fall, extracted.setup_fall)):
        rows = [row for row in cse.sweep_data(extracted, edge) if not row[4]]
        best = min(rows, key=lambda row: row[2])
        assert best[1] >= setup                  # on the passing side of the setup boundary
        plateau = [dq for _, offset, dq, _, _ in rows if offset >= setup]
        assert len(plateau) >= 2 and max(plateau) <= flat * (1 + CFG["push_out"])


def test_setup_and_hold_bound_a_window_and_each_refinement_halves_its_bracket(extracted):
    step = (CFG["sweep"]["first"] - CFG["sweep"]["last"]) / (CFG["sweep"]["points"] - 1)
    for edge in ("rise", "fall"):
        setup, hold = getattr(extracted, f"setup_{edge}"), getattr(extracted, f"hold_{edge}")
        assert setup + hold > 0                  # the window where the latch neither passes nor holds
        for brackets in (extracted.setup_bracket, extracted.hold_bracket):
            assert brackets[edge] == pytest.approx(step / 2 ** CFG["refine"], rel=1e-6)


def test_energy_cycles_order_as_a_latch_costs(extracted):
    e = extracted.energy
    for supply in ("cell", "load"):
        assert min(e["0->1"][supply], e["1->0"][supply]) > max(e["0->0"][supply], e["1->1"][supply])
    assert min(e["0->1"]["data"], e["1->0"]["data"]) > max(e["0->0"]["data"], e["1->1"]["data"])
    total = lambda tr: extracted.energy_of(tr)
    assert min(total("0->1"), total("1->0")) > max(total("0->0"), total("1->1"))
    # the clock driver's work is the same whatever D does, to within the cell's share of it
    clocks = [e[tr]["clock"] for tr in cse.TRANSITIONS]
    assert max(clocks) - min(clocks) < min(e[tr]["cell"] for tr in cse.TRANSITIONS)


def test_pin_capacitances_and_slopes_are_figures(extracted):
    caps = (extracted.d_cap_rise, extracted.d_cap_fall, extracted.clk_cap_rise, extracted.clk_cap_fall)
    assert all(c > 0 for c in caps)
    assert set(extracted.pin_slew) == {(p, e) for p in ("D", "clock") for e in ("rise", "fall")}
    assert all(v > 0 for v in extracted.pin_slew.values())


def test_a_kit_latch_runs_on_the_same_bench(cse_runs, lat_p, root, ref):
    dut, latch = cse.kit_latch(kit_counterpart(lat_p), root / "kit")
    got = cse.bench(dut, latch, CORNER, root / "kit" / "run", ref=ref, cache=root)[0]
    assert got.cell == kit_counterpart(lat_p)
    assert got.setup_rise > 0 and got.dq_rise > 0 and got.clk_cap_rise > 0


def test_a_point_does_not_depend_on_the_points_before(root, ref):
    """lat_n_1 at ss, D rising 0.17 ns before the closing edge, once after a D fall that passed and
    once after one that failed (Q switching at the opening edge that starts the next cycle): its
    clocked input stage remembers that over ns, so only the conditioning period before each point
    gives both the same D-Q (they were 47 ps apart without it). Same within the independent-deck
    time tolerance (cse_bench.indep_match.time)."""
    cell, corner = C.get("lat_n_1"), "ss"
    dut = lb.dut(cell, root / "history", "extracted")
    slope = cse.fo4_slope(corner, ref, root)
    b = Bench(dut, cell.latch, ref, corner)
    points = [Point("rise", 0.8), Point("fall", 0.8), Point("rise", 0.17), Point("fall", -0.4), Point("rise", 0.17)]
    pl = plan(points, False, slope)
    fanout = CFG["fanouts"][0]
    trs, _ = cse_deck.session(b, {fanout: pl}, slope, root / "history" / "run")
    got = sw.read_points(b, trs[fanout], pl, S.corner(corner)["vdd"])
    assert not got[1].failed and got[3].failed and got[3].reason == "runaway"
    after_pass, after_fail = got[2], got[4]
    assert not after_pass.failed and not after_fail.failed
    tol = CFG["indep_match"]["time"]
    assert sim.within(after_fail.dq, after_pass.dq, tol["rel"], tol["abs"]), (after_pass.dq, after_fail.dq)

