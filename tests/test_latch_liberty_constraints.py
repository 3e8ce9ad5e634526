"""The latches' setup, hold and min pulse width entries of the committed Liberty (views/*.lib, every
corner) against the plain decks of tests/independent_latch_constraints.py: each entry v passes
there at v + tol and fails at v - tol, tol = max(rel |v|, abs) of liberty.latch.constraint_match.

Planted files that must fail, each against the same decks: a value doubled and halved; a timing
group's rise_constraint and fall_constraint swapped; the setup table in place of the hold table;
another corner's table in a corner's file (only the entries in CLOSE, where the two corners are
within the tolerance, pass); the timing_type's edge written wrong; and one entry just past its
tolerance, which alone is reported. The tolerance's own gate is checked just past and just inside
its limit on each side, in its rel and its abs regime."""
from __future__ import annotations

import re

import pytest

import independent_latch_constraints as I
from etchsizer import cells as C
from etchsizer import spec as S

TOL = S.spec()["liberty"]["latch"]["constraint_match"]
JUST = 1e-3                     # 0.1 % past or inside a limit
P, N = C.get("lat_p_1").name, C.get("lat_n_1").name


# --------------------------------------------------------------------------- fixtures
@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_constraints")
    return I.Runner(folder / "decks", I.duts(folder / "duts"))


@pytest.fixture(scope="module")
def texts():
    return {corner: I.lib_path(corner).read_text() for corner in I.CORNERS}


@pytest.fixture(scope="module")
def verdicts(runner, texts):
    """Every committed entry of both latches at every corner, checked once."""
    items = [e for corner in I.CORNERS for e in I.entries(texts[corner], corner)]
    return I.check(runner, items, TOL)


def failing(verdicts) -> list:
    return [v.show() for v in verdicts if not v.ok]


# --------------------------------------------------------------------------- planting into a file
def span(text: str, cell: str, pin: str, group: str, table: str) -> tuple:
    """(start, end) of a table's values list in a Liberty text: the table `table` of the timing
    group whose timing_type is `group` on pin `pin` of cell `cell`."""
    start = text.index(f'cell ("{cell}")')
    start = text.index(f'pin ("{pin}")', start)
    start = text.index(f"timing_type : {group};", start)
    start = text.index(f"{table} (", start)
    start = text.index("values(", start) + len("values(")
    return start, text.index(");", start)


def values_text(rows) -> str:
    return ", ".join('"' + ", ".join(f"{v:.7g}" for v in row) + '"' for row in rows)


def plant_values(text: str, cell: str, pin: str, group: str, table: str, rows) -> str:
    a, b = span(text, cell, pin, group, table)
    return text[:a] + values_text(rows) + text[b:]


def table_rows(text: str, cell: str, pin: str, group: str, table: str) -> list:
    a, b = span(text, cell, pin, group, table)
    return [[float(x) for x in row.split(",")] for row in re.findall(r'"([^"]*)"', text[a:b])]


def of_table(items, cell: str, key: str) -> list:
    return [e for e in items if e.cell == cell and e.where[1] == key]


# --------------------------------------------------------------------------- the committed files
@pytest.mark.parametrize("corner", I.CORNERS)
def test_files_hold_every_constraint_table(texts, corner):
    """Both latches: setup and hold for each D edge against the closing edge over the clock x data
    slews, and the min pulse width of the enable's active level over the clock slews."""
    n = len(S.spec()["liberty"]["latch"]["constraint"]["slew_indexes"])
    got = {}
    for e in I.entries(texts[corner], corner):
        got.setdefault((e.cell, e.kind, e.edge, e.against), []).append(e)
    want = {}
    for name in I.LATCHES:
        cell = C.get(name)
        closing = "fall" if cell.latch.active else "rise"
        opening = "rise" if cell.latch.active else "fall"
        want.update({(cell.name, kind, edge, closing): n * n for kind in ("setup", "hold") for edge in I.EDGES})
        want[(cell.name, "pulse", opening, opening)] = n
    assert {k: len(v) for k, v in got.items()} == want


@pytest.mark.parametrize("corner", I.CORNERS)
def test_committed_entries_confirmed_by_independent_decks(verdicts, corner):
    here = [v for v in verdicts if v.entry.corner == corner]
    assert len(here) == 2 * (4 * 9 + 3)
    assert not failing(here), "\n".join(failing(here))


# --------------------------------------------------------------------------- planted files
def planted_check(runner, text: str, corner: str, cell: str, keys) -> list:
    """Verdicts of the entries of tables `keys` of `cell` in a planted Liberty text."""
    items = [e for e in I.entries(text, corner) if e.cell == cell and e.where[1] in keys]
    assert items, f"no entries of {keys} in the planted text"
    return I.check(runner, items, TOL)


# (cell, corner, pin, timing_type, table, i, j): one setup, one hold and one pulse entry, each far
# enough from zero that a doubled or halved value is many tolerances away.
SCALED = [(P, "ss", "D", "setup_falling", "fall_constraint", 1, 1),
          (N, "ff", "D", "hold_rising", "fall_constraint", 1, 1),
          (P, "ss_cold", "GATE", "min_pulse_width", "rise_constraint", 0, 2)]


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("where", SCALED, ids=lambda w: f"{w[0][10:]}-{w[1]}-{w[3]}")
def test_scaled_value_fails(runner, texts, where, factor):
    cell, corner, pin, group, table, i, j = where
    rows = table_rows(texts[corner], cell, pin, group, table)
    v = rows[i][j]
    rows[i][j] = v * factor
    text = plant_values(texts[corner], cell, pin, group, table, rows)
    key = table if group == "min_pulse_width" else f"{group}:{table}"
    got = [x for x in planted_check(runner, text, corner, cell, [key]) if x.entry.where[2:] == (i, j)]
    assert len(got) == 1 and got[0].entry.value == pytest.approx(v * factor, rel=1e-6)
    high = v * factor > v             # too large: v - tol passes too; too small: v + tol fails too
    assert (got[0].above_passes, got[0].below_passes) == (high, high), got[0].show()


def test_rise_and_fall_constraint_swapped_fail(runner, texts):
    """lat_p_1's setup at tt with D rising's table under fall_constraint and D falling's under
    rise_constraint: the two tables differ by 38 ps or more at every entry."""
    group, text = "setup_falling", texts["tt"]
    rise = table_rows(text, P, "D", group, "rise_constraint")
    fall = table_rows(text, P, "D", group, "fall_constraint")
    text = plant_values(plant_values(text, P, "D", group, "rise_constraint", fall), P, "D", group,
                        "fall_constraint", rise)
    got = planted_check(runner, text, "tt", P, [f"{group}:rise_constraint", f"{group}:fall_constraint"])
    assert len(got) == 18 and not [x.show() for x in got if x.ok]


def test_setup_in_place_of_hold_fails(runner, texts):
    """lat_n_1 at ss, D rising: the setup table written as the hold table."""
    text = texts["ss"]
    setup = table_rows(text, N, "D", "setup_rising", "rise_constraint")
    text = plant_values(text, N, "D", "hold_rising", "rise_constraint", setup)
    got = planted_check(runner, text, "ss", N, ["hold_rising:rise_constraint"])
    assert len(got) == 9 and not [x.show() for x in got if x.ok]


# Another corner's table in a corner's file: (planted corner, file's corner, cell, pin, timing_type,
# table) and CLOSE, the entries (i, j) where the two corners are within the tolerance, so the
# planted figure is still right there. Every other entry must fail.
CORNER_SWAPS = [
    # ss's hold of lat_p_1's D falling in tt: nearest at clock 1.5 ns, data 0.05 ns (19.9 ps apart)
    pytest.param(("ss", "tt", P, "D", "hold_falling", "fall_constraint"), set(), id="ss-in-tt"),
    # ff's hold of lat_n_1's D rising in tt: at clock 0.2 ns, data 0.05 ns tt and ff differ by 2.3 ps
    # (-44.5 and -46.9 ps: the two corners' curves cross there); the next nearest is 16.6 ps apart
    pytest.param(("ff", "tt", N, "D", "hold_rising", "rise_constraint"), {(1, 0)}, id="ff-in-tt"),
    # ss_cold's hold of lat_p_1's D rising in ss: at clock 0.2 ns, data 0.2 ns 100 C and -40 C differ
    # by 0.3 ps (-289.0 and -288.6 ps); the next nearest is 9.0 ps apart (clock 0.05, data 0.2 ns)
    pytest.param(("ss_cold", "ss", P, "D", "hold_falling", "rise_constraint"), {(1, 1)}, id="ss_cold-in-ss"),
]


@pytest.mark.parametrize("swap, close", CORNER_SWAPS)
def test_another_corners_table_fails(runner, texts, swap, close):
    planted, corner, cell, pin, group, table = swap
    rows = table_rows(texts[planted], cell, pin, group, table)
    assert rows != table_rows(texts[corner], cell, pin, group, table)
    text = plant_values(texts[corner], cell, pin, group, table, rows)
    got = planted_check(runner, text, corner, cell, [f"{group}:{table}"])
    assert len(got) == 9
    assert {x.entry.where[2:] for x in got if x.ok} == close, "\n".join(x.show() for x in got)


def test_timing_type_edge_written_wrong_fails(runner, texts):
    """lat_p_1's setup named setup_rising at tt: the decks then take D against GATE's rising
    (opening) edge, as the file states, and no entry holds there."""
    text = texts["tt"]
    at = text.index(f'cell ("{P}")')
    at = text.index("timing_type : setup_falling;", at)
    text = text[:at] + "timing_type : setup_rising;" + text[at + len("timing_type : setup_falling;"):]
    got = planted_check(runner, text, "tt", P, ["setup_rising:rise_constraint", "setup_rising:fall_constraint"])
    assert len(got) == 18 and all(x.entry.against == "rise" for x in got)
    assert not [x.show() for x in got if x.ok]


# One entry moved a quarter of its tolerance past it (1 ps past the 4 ps), upwards so that its
# v - tol lands above the committed figure, which the deck confirms within 0.1 ps there.
SINGLE = (N, "tt", "D", "hold_rising", "rise_constraint", 0, 0)
SINGLE_PAST = 1.25


def test_one_entry_past_its_tolerance_alone_is_reported(runner, texts, verdicts):
    cell, corner, pin, group, table, i, j = SINGLE
    rows = table_rows(texts[corner], cell, pin, group, table)
    v = rows[i][j]
    w = v + SINGLE_PAST * TOL["abs"]
    assert I.tolerance(w, TOL) == TOL["abs"] and I.tolerance(v, TOL) == TOL["abs"]
    rows[i][j] = w
    text = plant_values(texts[corner], cell, pin, group, table, rows)
    got = I.check(runner, I.entries(text, corner), TOL)
    assert len(got) == 2 * (4 * 9 + 3)
    bad = [x for x in got if not x.ok]
    assert [(x.entry.cell, x.entry.where) for x in bad] == [(cell, (pin, f"{group}:{table}", i, j))], \
        "\n".join(x.show() for x in bad)
    assert bad[0].below_passes


# --------------------------------------------------------------------------- the tolerance's gate
def made_up(value: float) -> I.Entry:
    return I.Entry(P, "tt", "setup", "rise", "fall", 0.05, 0.05, value, ("D", "made-up", 0, 0))


def at_tolerance(x: float, regime: str, side: str, k: float) -> float:
    """The value v whose distance from x is k times its own tolerance, above or below x."""
    rel, abs_ = TOL["rel"], TOL["abs"]
    sign = 1 if side == "above" else -1
    return x / (1 - sign * k * rel) if regime == "rel" else x + sign * k * abs_


@pytest.mark.parametrize("regime", ["rel", "abs"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("k, confirmed", [(1 - JUST, True), (1 + JUST, False)], ids=["inside", "past"])
def test_tolerance_gate(regime, side, k, confirmed):
    """A latch whose figure is x (passing from x on): an entry 0.1 % inside its tolerance of x is
    confirmed, 0.1 % past it is not, above x and below, where rel sets the tolerance and where abs does."""
    x = 10 * TOL["abs"] / TOL["rel"] if regime == "rel" else 0.1 * TOL["abs"] / TOL["rel"]
    v = at_tolerance(x, regime, side, k)
    assert (TOL["rel"] * abs(v) > TOL["abs"]) == (regime == "rel")
    assert abs(v - x) == pytest.approx(k * I.tolerance(v, TOL), rel=1e-9)
    got = I.verdict(made_up(v), TOL, lambda w: w >= x)
    assert got.ok == confirmed, got.show()
