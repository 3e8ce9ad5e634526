"""OpenSTA reads each Liberty view and times a path through every combinational cell; the arrival
equals the arrival interpolated from the Liberty tables over the index the file states
(etchsizer.views.sta.expected, which shares no code with the timer). A Liberty copy
with one delay halved, or with another load index, shifts the arrival.

Each latch: every figure OpenSTA prints (enable-to-Q and D-to-Q delays per Q edge, setup and hold
per D edge, the enable's min pulse width) equals the tables' interpolation; a copy with one
figure's table moved just past the tolerance fails that figure alone, just inside passes; a
copy with the opening edge written as the other makes OpenSTA time the other edge, and fails."""
import re
from pathlib import Path

import numpy as np
import pytest

from etchsizer import cells as C
from etchsizer.views import liberty as Lb
from etchsizer import spec as S
from etchsizer.views import sta

CORNERS = sorted(S.spec()["corners"])


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_arrival_equals_table_walk(tmp_path, corner):
    lib = Lb.view_path(corner)
    got = sta.run(lib, folder=tmp_path)
    want = sta.expected(lib.read_text())
    for edge in ("rise", "fall"):
        assert got[edge] > 0
        assert abs(got[edge] - want[edge]) <= sta.tolerance(), (edge, got, want)


def _inside(axis, x) -> bool:
    return x not in axis and axis[0] < x < axis[-1]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_point_needs_interpolation(corner):
    """The data and clock transitions and the output load lie off every table's index as the file
    states it (each drive has its own load index): inside, on no index point. A constraint table
    is over (enable slew, D slew), a one-variable table over a slew."""
    cfg = S.spec()["views"]["sta"]
    slews = (cfg["input_transition"], cfg["clock_transition"])
    assert slews[0] != slews[1]
    for key, t in Lb.tables(Lb.view_path(corner).read_text()).items():
        assert all(_inside(t.index_1, x) for x in slews), key
        if "constraint" in key[2] and t.index_2:
            assert all(_inside(t.index_2, x) for x in slews), key
        elif t.index_2:
            assert _inside(t.index_2, cfg["load"]), key


def _with_index_2(text: str, cell: str, new_index: str) -> str:
    """A copy whose cell tables all state `new_index` as index_2 (values untouched)."""
    start = text.index(f"cell (\"{cell}\")")
    end = text.find("\n    cell (", start + 1)
    end = len(text) if end < 0 else end
    body = re.sub(r'index_2\("[^"]*"\)', f'index_2("{new_index}")', text[start:end])
    return text[:start] + body + text[end:]


def test_walk_and_opensta_read_the_index_from_the_file(tmp_path):
    """inv_4's tables restated over inv_1's (unit-drive) load index: OpenSTA and the table walk
    both follow the file, and the arrival moves off the true file's walk. A walk that assumed
    the spec's index would give the same arrival for both files."""
    corner = CORNERS[0]
    text = Lb.view_path(corner).read_text()
    unit = ", ".join(Lb.fmt(c) for c in S.spec()["characterisation"]["index_load"])
    bad_text = _with_index_2(text, S.cell_name("inv_4"), unit)
    assert bad_text != text
    bad = tmp_path / Lb.view_path(corner).name
    bad.write_text(bad_text)
    got = sta.run(bad, folder=tmp_path / "sta")
    want_bad, want_good = sta.expected(bad_text), sta.expected(text)
    for edge in ("rise", "fall"):
        assert abs(got[edge] - want_bad[edge]) <= sta.tolerance(), (edge, got, want_bad)
        assert abs(got[edge] - want_good[edge]) > 10 * sta.tolerance(), (edge, got, want_good)


def test_halved_delay_shifts_the_arrival(tmp_path):
    """Damaged copy: the last cell's cell_rise halved throughout; OpenSTA and the walk both see
    it, and the rise arrival no longer equals the undamaged walk."""
    corner = CORNERS[0]
    text = Lb.view_path(corner).read_text()
    last = C.combinational_cells()[-1].name
    start = text.index("cell_rise", text.index(f"cell (\"{last}\")"))
    start = text.index("values(", start)
    end = text.index(");", start)
    nums = [float(t) for t in text[start + len("values("):end].replace("\\\n", " ")
            .replace('"', " ").split(",")]
    rows = len(S.spec()["characterisation"]["index_slew"])
    per = len(nums) // rows
    halved = "values(" + ", ".join(
        '"' + ", ".join(Lb.fmt(v / 2) for v in nums[r * per:(r + 1) * per]) + '"' for r in range(rows))
    bad_text = text[:start] + halved + text[end:]
    bad = tmp_path / Lb.view_path(corner).name
    bad.write_text(bad_text)
    got = sta.run(bad, folder=tmp_path / "sta")
    want_bad = sta.expected(bad_text)
    want_good = sta.expected(text)
    assert abs(got["rise"] - want_bad["rise"]) <= sta.tolerance()
    assert abs(got["rise"] - want_good["rise"]) > 10 * sta.tolerance()


def test_opensta_failure_is_reported(tmp_path):
    bad = tmp_path / "broken.lib"
    bad.write_text("library (broken) {\n  cell (x) {\n")
    with pytest.raises(sta.StaError):
        sta.run(bad, folder=tmp_path / "sta")


def test_power_table_axis_is_checked(tmp_path):
    """OpenSTA refuses an internal-power table indexed by the delay tables' axis name (the flow's
    floorplan step then crashes): the power report in our check must trip on it."""
    good = Path(Lb.view_path("tt")).read_text()
    head, tail = good.split("power_lut_template", 1)
    bad = tmp_path / "bad_axis.lib"
    bad.write_text(head + "power_lut_template" + tail.replace("input_transition_time", "input_net_transition", 1))
    with pytest.raises(sta.StaError, match="Critical"):
        sta.run(bad, folder=tmp_path / "sta")


# --------------------------------------------------------------------------- latches
LATCHES = [c.func for c in sta.latch_cells()]
TOL = sta.tolerance()
UNIT = 10.0 ** -sta.DIGITS          # one printed decimal


def test_both_latches_are_timed():
    assert {C.get(f).latch.active for f in LATCHES} == {0, 1}
    assert len(sta.LATCH_FIGURES) == len(set(sta.LATCH_FIGURES)) == 9


def test_tolerance_is_the_spec():
    cfg = S.spec()["views"]["sta"]
    assert TOL == pytest.approx(cfg["tolerance_units"] * 10.0 ** -cfg["digits"])


@pytest.fixture(scope="module")
def latch_runs(tmp_path_factory):
    """(corner, latch) -> OpenSTA's report on the committed view."""
    folder = tmp_path_factory.mktemp("sta_latch")
    return {(corner, f): sta.run_latch(Lb.view_path(corner), C.get(f), folder / corner / f)
            for corner in CORNERS for f in LATCHES}


def _np_lookup(table, x, y=None):
    """Interpolation by numpy, over the table's own index (inside the index only)."""
    rows = np.array(table.values)
    if y is None:
        return float(np.interp(x, table.index_1, rows[0]))
    at_x = [np.interp(x, table.index_1, rows[:, j]) for j in range(rows.shape[1])]
    return float(np.interp(y, table.index_2, at_x))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", LATCHES)
def test_latch_figures_equal_the_tables(latch_runs, corner, func):
    """Every figure OpenSTA prints equals the table read at the figure's slews and load (numpy
    interpolation here), at the latch's own enable edge; the check itself finds nothing."""
    cell, text = C.get(func), Lb.view_path(corner).read_text()
    report = latch_runs[(corner, func)]
    tables = Lb.tables(text)
    assert set(report.figures) == set(sta.LATCH_FIGURES)
    for name, (pin, key, x, y) in sta.latch_lookups(cell).items():
        want = _np_lookup(tables[(cell.name, pin, key)], x, y)
        assert abs(report.figures[name] - want) <= TOL, (name, report.figures[name], want)
    assert report.warnings == ()
    assert sta.latch_problems(report, sta.latch_expected(text, cell), cell) == {}


@pytest.mark.parametrize("func", LATCHES)
def test_latch_edges_are_the_latch_definition(latch_runs, func):
    """Written out per latch: lat_p_1 opens on GATE rising, closes on its fall, pulses high;
    lat_n_1 the other way round. Q's (D's) edge is the figure's."""
    cell = C.get(func)
    opens, closes, level = ("rise", "fall", "high") if cell.latch.active else ("fall", "rise", "low")
    report = latch_runs[(CORNERS[0], func)]
    for edge in ("rise", "fall"):
        for kind in ("enable_to_q", "d_to_q", "setup"):
            assert (report.edges[f"{kind}_{edge}"], report.q_edges[f"{kind}_{edge}"]) == (opens, edge)
        assert (report.edges[f"hold_{edge}"], report.q_edges[f"hold_{edge}"]) == (closes, edge)
    assert report.edges["min_pulse_width"] == level


def test_lookup_tables_are_the_latch_entries():
    """The tables each figure is read from, written out for lat_p_1 / lat_n_1."""
    cfg = S.spec()["views"]["sta"]
    clk, data, load = cfg["clock_transition"], cfg["input_transition"], cfg["load"]
    p, n = (sta.latch_lookups(C.get(f)) for f in ("lat_p_1", "lat_n_1"))
    assert p["enable_to_q_rise"] == ("Q", "GATE:cell_rise", clk, load)
    assert n["enable_to_q_fall"] == ("Q", "GATE_N:cell_fall", clk, load)
    assert p["d_to_q_fall"] == ("Q", "D:cell_fall", data, load)
    assert p["setup_rise"] == ("D", "setup_falling:rise_constraint", clk, data)
    assert n["hold_fall"] == ("D", "hold_rising:fall_constraint", clk, data)
    assert p["min_pulse_width"] == ("GATE", "rise_constraint", clk, None)
    assert n["min_pulse_width"] == ("GATE_N", "fall_constraint", clk, None)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", LATCHES)
def test_constraint_axes_are_told_apart(latch_runs, corner, func):
    """A constraint table read with its axes exchanged (D slew as the enable's) lies outside the
    tolerance of what OpenSTA printed, for every setup and hold figure."""
    cell = C.get(func)
    tables = Lb.tables(Lb.view_path(corner).read_text())
    report = latch_runs[(corner, func)]
    for name, (pin, key, x, y) in sta.latch_lookups(cell).items():
        if name.startswith(("setup", "hold")):
            exchanged = sta.lookup(tables[(cell.name, pin, key)], y, x)
            assert abs(report.figures[name] - exchanged) > TOL, name


@pytest.mark.parametrize("func", LATCHES)
@pytest.mark.parametrize("name", sta.LATCH_FIGURES)
def test_latch_tolerance_cases(latch_runs, func, name):
    """One figure 0.1 % past the tolerance (each side) fails alone; 0.1 % inside passes."""
    cell, corner = C.get(func), CORNERS[0]
    want = sta.latch_expected(Lb.view_path(corner).read_text(), cell)
    report = latch_runs[(corner, func)]
    exact = sta.LatchReport(dict(want), report.edges, report.q_edges, ())
    for offset, ok in ((TOL * 1.001, False), (-TOL * 1.001, False), (TOL * 0.999, True), (-TOL * 0.999, True)):
        moved = sta.LatchReport({**want, name: want[name] + offset}, report.edges, report.q_edges, ())
        problems = sta.latch_problems(moved, want, cell)
        assert set(problems) == (set() if ok else {name}), (offset, problems)
    assert sta.latch_problems(exact, want, cell) == {}


@pytest.mark.parametrize("func", LATCHES)
@pytest.mark.parametrize("name", sta.LATCH_FIGURES)
def test_latch_edge_check_cases(latch_runs, func, name):
    """One figure taken at the other enable edge (pulse level), or at the other Q / D edge, fails
    alone."""
    cell, corner = C.get(func), CORNERS[0]
    want = sta.latch_expected(Lb.view_path(corner).read_text(), cell)
    report = latch_runs[(corner, func)]
    other = {"rise": "fall", "fall": "rise", "high": "low", "low": "high", None: None}
    moved = [sta.LatchReport(dict(want), {**report.edges, name: other[report.edges[name]]}, report.q_edges, ())]
    if report.q_edges[name] is not None:
        moved.append(sta.LatchReport(dict(want), report.edges,
                                     {**report.q_edges, name: other[report.q_edges[name]]}, ()))
    for bad in moved:
        assert set(sta.latch_problems(bad, want, cell)) == {name}


def _cell_span(text: str, cell: str) -> tuple:
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n    cell (", start + 1)
    return start, len(text) if end < 0 else end


def _table_span(text: str, cell: str, pin: str, key: str) -> tuple:
    """(start, end) of the values of table `key` (tagged as Lb.tables tags it) of a cell's pin."""
    c0, c1 = _cell_span(text, cell)
    p0 = text.index(f'pin ("{pin}")', c0, c1)
    p1 = text.find("\n        pin (", p0 + 1, c1)
    p1 = c1 if p1 < 0 else p1
    tag, _, name = key.rpartition(":")
    groups = [m.start() for m in re.finditer(r"(?:timing|internal_power) \(\) \{", text[p0:p1])] + [p1 - p0]
    for g0, g1 in zip(groups, groups[1:]):
        group = text[p0 + g0:p0 + g1]
        head = group[:group.index(" (\"", 1)] if " (\"" in group[1:] else group
        if tag and not re.search(rf'(related_pin : "{tag}"|timing_type : {tag});', head):
            continue
        if not group.startswith("timing") and not name.endswith("power"):
            continue
        m = re.search(rf"\b{name} \(\"[^\"]*\"\) \{{.*?values\((.*?)\);", group, re.S)
        if m:
            return p0 + g0 + m.start(1), p0 + g0 + m.end(1)
    raise KeyError((cell, pin, key))


def _shifted(text: str, cell: str, pin: str, key: str, delta: float) -> str:
    """A copy with every value of one table moved by delta (ns)."""
    a, b = _table_span(text, cell, pin, key)
    values = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: repr(float(m.group()) + delta), text[a:b])
    return text[:a] + values + text[b:]


@pytest.mark.parametrize("func", LATCHES)
def test_table_shift_moves_only_that_table(func):
    text = Lb.view_path(CORNERS[0]).read_text()
    cell = C.get(func)
    for name, (pin, key, _, _) in sta.latch_lookups(cell).items():
        moved = Lb.tables(_shifted(text, cell.name, pin, key, 0.25))
        for k, t in Lb.tables(text).items():
            d = np.array(moved[k].values) - np.array(t.values)
            assert np.allclose(d, 0.25 if k == (cell.name, pin, key) else 0.0, atol=1e-12), (name, k)


@pytest.mark.parametrize("func", LATCHES)
@pytest.mark.parametrize("name", sta.LATCH_FIGURES)
def test_planted_table_move_fails_that_figure(tmp_path, func, name):
    """OpenSTA on a copy with the figure's table moved by the tolerance plus one printed decimal
    (each side; past it whatever OpenSTA's rounding) fails that figure alone against the committed
    tables; moved by the tolerance less one printed decimal it passes."""
    cell, corner = C.get(func), CORNERS[0]
    text = Lb.view_path(corner).read_text()
    want = sta.latch_expected(text, cell)
    pin, key, _, _ = sta.latch_lookups(cell)[name]
    for k, (delta, ok) in enumerate(((TOL + UNIT, False), (-TOL - UNIT, False), (TOL - UNIT, True))):
        lib = tmp_path / f"{k}" / Lb.view_path(corner).name
        lib.parent.mkdir()
        lib.write_text(_shifted(text, cell.name, pin, key, delta))
        report = sta.run_latch(lib, cell, tmp_path / f"{k}" / "sta")
        problems = sta.latch_problems(report, want, cell)
        assert set(problems) == (set() if ok else {name}), (delta, problems)


WRONG_EDGE = {1: ("rising_edge", "falling_edge"), 0: ("falling_edge", "rising_edge")}


@pytest.mark.parametrize("func", LATCHES)
def test_wrong_opening_edge_is_caught(latch_runs, tmp_path, func):
    """The enable-to-Q arc's edge written as the other in a copy: OpenSTA launches Q from the
    other enable edge (and warns that the arc and the checks disagree); the check fails on the
    enable-to-Q figures, which the committed file passes."""
    cell, corner = C.get(func), CORNERS[0]
    text = Lb.view_path(corner).read_text()
    right, wrong = WRONG_EDGE[cell.latch.active]
    c0, c1 = _cell_span(text, cell.name)
    body, n = re.subn(rf"timing_type : {right};", f"timing_type : {wrong};", text[c0:c1])
    assert n == 1
    lib = tmp_path / Lb.view_path(corner).name
    lib.write_text(text[:c0] + body + text[c1:])
    report = sta.run_latch(lib, cell, tmp_path / "sta")
    problems = sta.latch_problems(report, sta.latch_expected(text, cell), cell)
    opens = latch_runs[(corner, func)].edges["enable_to_q_rise"]
    for edge in ("rise", "fall"):
        assert report.edges[f"enable_to_q_{edge}"] != opens
        assert f"enable_to_q_{edge}" in problems
    assert any(k.startswith("warning") for k in problems)
