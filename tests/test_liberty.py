"""Liberty view: committed figures vs regenerated ones, one arc per cell re-simulated, and
every entry type against an independent plain ngspice deck written here (not the
characteriser's deck), tightly enough to catch a factor of 2, a swapped edge and min for max.
"""
import pytest

from etchsizer import cells as C
from etchsizer.views import liberty as Lb
from etchsizer.sim import ngspice as sim
from etchsizer import spec as S

CORNERS = sorted(S.spec()["corners"])
CH = S.spec()["characterisation"]
# Index point of the independent checks: mid-table, where rise and fall differ clearly.
PI, PJ = 2, 3


@pytest.fixture(scope="module")
def committed():
    return {k: Lb.view_path(k).read_text() for k in CORNERS}


@pytest.fixture(scope="module")
def figs(committed):
    return {k: Lb.read(t) for k, t in committed.items()}


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty")
    by_corner = Lb.characterise_all(folder=folder)
    return {k: Lb.render(k, f) for k, f in by_corner.items()}, by_corner


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty_duts")
    return {c.name: Lb.dut(c, folder / c.name) for c in C.all_cells()}


# --------------------------------------------------------------------------- regeneration
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_within_tolerance_of_regenerated(committed, regenerated, corner):
    assert Lb.compare(committed[corner], regenerated[0][corner]) == []


def test_committed_and_regenerated_come_from_extraction(committed, regenerated):
    for corner, text in committed.items():
        assert "characterised from the" not in text, corner
        assert all(f.source == "extracted" for f in regenerated[1][corner])


def test_liberty_reads_back_every_cell_and_entry(figs):
    for corner in CORNERS:
        for cell in C.all_cells():
            a = Lb.arc(cell)
            for name in (*Lb.TABLES, *Lb.POWER_TABLES):
                assert (cell.name, a.pin_out, name, 0, 0) in figs[corner]
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert (cell.name, a.pin_in, key) in figs[corner]
            assert {(cell.name, "leakage_power", w) for w in (a.pin_in, f"!{a.pin_in}")} <= set(figs[corner])


# --------------------------------------------------------------------------- the tolerance
def _extreme_time_keys(f: dict):
    times = {k: v for k, v in f.items() if Lb.is_time(k) and v > 0}
    return max(times, key=times.get), min(times, key=times.get)


def _shifted(f: dict, key, value):
    g = dict(f)
    g[key] = value
    return g


def test_tolerance_cases_each_side_and_kind(figs):
    """Just past the limit fails and just inside passes: relative (a large delay), absolute
    (a small delay, where 0.5 ps is larger than 1 %), each above and below; a relative
    figure with no absolute floor (capacitance); an energy near zero (its pJ floor)."""
    f = figs["tt"]
    tol = CH["liberty_match"]
    big, small = _extreme_time_keys(f)
    assert tol["rel"] * f[big] > tol["abs"] > tol["rel"] * f[small]    # the cases test what they say
    cap = next(k for k in f if k[-1] == "capacitance")
    energies = {k: abs(v) for k, v in f.items() if Lb.is_energy(k)}
    tiny = min(energies, key=energies.get)           # abs_energy larger than 1 % of it
    assert tol["abs_energy"] > tol["rel"] * abs(f[tiny])
    cases = [(big, tol["rel"] * f[big]), (small, tol["abs"]), (cap, tol["rel"] * f[cap]),
             (tiny, tol["abs_energy"])]
    for key, limit in cases:
        eps = limit * 1e-3
        for sign in (1, -1):
            assert Lb.compare_figures(_shifted(f, key, f[key] + sign * (limit + eps)), f), (key, sign)
            assert not Lb.compare_figures(_shifted(f, key, f[key] + sign * (limit - eps)), f), (key, sign)


def test_damaged_copy_with_a_delay_halved_is_caught(committed):
    text = committed["tt"]
    cell = S.cell_name("inv_4")
    start = text.index("cell_fall", text.index(f"cell (\"{cell}\")"))
    start = text.index("values(\"", start) + len("values(\"")
    end = text.index(",", start)
    value = float(text[start:end])
    bad = text[:start] + Lb.fmt(value / 2) + text[end:]
    problems = Lb.compare(bad, text)
    assert len(problems) == 1 and "cell_fall" in problems[0], problems


def test_missing_figure_is_caught(committed):
    text = committed["ss"]
    cell = S.cell_name("inv_1")
    start = text.index("rise_capacitance", text.index(f"cell (\"{cell}\")"))
    bad = text[:start] + text[text.index("\n", start) + 1:]
    assert any("only in one file" in p for p in Lb.compare(bad, text))


# --------------------------------------------------------------------------- independent decks
def _ports(dut, nets):
    return " ".join(nets[p.upper()] for p in dut.ports)


def _bench_nets(cell) -> dict:
    """Port (upper case) -> net of the plain decks: supplies on vp/0, the arc on pin/out."""
    a = Lb.arc(cell)
    sup = S.spec()["library"]["supplies"]
    return {sup["power"].upper(): "vp", sup["nwell"].upper(): "vp", sup["ground"].upper(): "0",
            sup["pwell"].upper(): "0", a.pin_in.upper(): "pin", a.pin_out.upper(): "out"}


def _independent_tran(dut, cell, corner, slew, load, folder):
    """A plain deck: one copy, a 0 V sense source in series with the input pin, one ramp up
    at 1 ns and one down at 11 ns, thresholds written out."""
    c = S.corner(corner)
    vdd = c["vdd"]
    lo, hi, mid = CH["slew_lower"] * vdd, CH["slew_upper"] * vdd, CH["delay_threshold"] * vdd
    full = slew * CH["slew_derate"] / (CH["slew_upper"] - CH["slew_lower"])
    nets = _bench_nets(cell)
    deck = f"""* independent check of {dut.subckt} at {corner}
{sim.corner_header(corner)}
.include {dut.netlist}
vp vp 0 {vdd}
vin src 0 pwl(0 0 1n 0 {1 + full:.9f}n {vdd} 11n {vdd} {11 + full:.9f}n 0)
vsense src pin 0
xdut {_ports(dut, nets)} {dut.subckt}
cload out 0 {load}p
.tran 1p 21n
.meas tran t_out_fall trig v(pin) val={mid} rise=1 targ v(out) val={mid} fall=1
.meas tran t_out_rise trig v(pin) val={mid} fall=1 targ v(out) val={mid} rise=1
.meas tran s_out_fall trig v(out) val={hi} fall=1 targ v(out) val={lo} fall=1
.meas tran s_out_rise trig v(out) val={lo} rise=1 targ v(out) val={hi} rise=1
.meas tran q_up integ i(vsense) from=1n to=11n
.meas tran q_down integ i(vsense) from=11n to=21n
.meas tran e_out_fall integ i(vp) from=1n to=11n
.meas tran e_out_rise integ i(vp) from=11n to=21n
.end
"""
    m = sim.run(deck, folder, name="indep").measures
    half_cv2 = 0.5 * load * vdd * vdd
    return {
        "cell_fall": m["t_out_fall"] * 1e9, "cell_rise": m["t_out_rise"] * 1e9,
        "fall_transition": m["s_out_fall"] * 1e9 / CH["slew_derate"],
        "rise_transition": m["s_out_rise"] * 1e9 / CH["slew_derate"],
        "rise_capacitance": m["q_up"] / vdd * 1e12, "fall_capacitance": -m["q_down"] / vdd * 1e12,
        "fall_power": -m["e_out_fall"] * vdd * 1e12 - half_cv2,
        "rise_power": -m["e_out_rise"] * vdd * 1e12 - half_cv2,
    }


def _independent_leakage(dut, cell, corner, folder):
    """DC operating points at both input states (the characteriser reads a transient's end)."""
    vdd = S.corner(corner)["vdd"]
    nets = _bench_nets(cell)
    deck = f"""* independent leakage of {dut.subckt} at {corner}
{sim.corner_header(corner)}
.include {dut.netlist}
.option gmin=1e-15
vp vp 0 {vdd}
vin pin 0 0
xdut {_ports(dut, nets)} {dut.subckt}
.dc vin 0 {vdd} {vdd}
.meas dc i_low find i(vp) at=0
.meas dc i_high find i(vp) at={vdd}
.meas dc v_low find v(out) at=0
.meas dc v_high find v(out) at={vdd}
.end
"""
    m = sim.run(deck, folder, name="leak").measures
    return {0: -m["i_low"] * vdd * 1e9, 1: -m["i_high"] * vdd * 1e9,
            "out": {0: m["v_low"] / vdd, 1: m["v_high"] / vdd}}


@pytest.fixture(scope="module")
def independent(duts, tmp_path_factory):
    folder = tmp_path_factory.mktemp("liberty_indep")
    out = {}
    for corner in CORNERS:
        for cell in C.all_cells():
            d = duts[cell.name]
            f = folder / corner / cell.name
            pc = S.spec()["liberty"]["pin_cap"]
            out[(corner, cell.name)] = {
                "point": _independent_tran(d, cell, corner, CH["index_slew"][PI], CH["index_load"][PJ], f),
                "cap": _independent_tran(d, cell, corner, pc["slew"], pc["load"], f / "cap"),
                "leak": _independent_leakage(d, cell, corner, f / "leak")}
    return out


def _close(value, ref, tol, abs_=None):
    """Within a tolerance: rel, or `abs_` (default: the tolerance's own abs) if larger."""
    return sim.within(value, ref, tol["rel"], tol.get("abs", 0.0) if abs_ is None else abs_)


SWAP = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
        "fall_transition": "rise_transition", "rise_power": "fall_power", "fall_power": "rise_power"}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
@pytest.mark.parametrize("entry", [*Lb.TABLES, *Lb.POWER_TABLES])
def test_table_entry_against_independent_deck(figs, independent, corner, func, entry):
    """The table value at the check point matches; a factor of 2 either way, the other edge's
    table, and the table's min or max in its place would not."""
    cell = C.get(func)
    pin = Lb.arc(cell).pin_out
    f = figs[corner]
    table = Lb.table_of_figs(f, cell.name, pin, entry)
    value = table[PI][PJ]
    got = independent[(corner, cell.name)]["point"][entry]
    tol = CH["indep_match"]
    abs_key = tol["abs"] if entry in Lb.TABLES else 0.0      # energies: relative only
    assert _close(got, value, tol, abs_key), (got, value)
    flat = [v for row in table for v in row]
    wrong = {"x2": 2 * value, "x0.5": value / 2, "swapped edge": Lb.table_of_figs(
        f, cell.name, pin, SWAP[entry])[PI][PJ], "min": min(flat), "max": max(flat)}
    for what, w in wrong.items():
        assert not _close(got, w, tol, abs_key), f"{entry}: {what} ({w}) would pass as {got}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_capacitance_against_independent_deck(figs, independent, corner, func):
    """Pin capacitance at the spec's pin_cap point; a factor of 2 either way would not pass.
    (Rise and fall input capacitance are physically equal to within the tolerance, so an
    edge swap is not a fault this figure can show.)"""
    cell = C.get(func)
    pin = Lb.arc(cell).pin_in
    f = figs[corner]
    tol = CH["indep_match"]
    got = independent[(corner, cell.name)]["cap"]
    for key in ("rise_capacitance", "fall_capacitance"):
        ref = f[(cell.name, pin, key)]
        assert _close(got[key], ref, tol, tol["abs_cap"]), (key, got[key], ref)
        for w in (2 * ref, ref / 2):
            assert not _close(got[key], w, tol, tol["abs_cap"])
    mean = (got["rise_capacitance"] + got["fall_capacitance"]) / 2
    assert _close(mean, f[(cell.name, pin, "capacitance")], tol, tol["abs_cap"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_leakage_against_independent_dc(figs, independent, corner, func):
    """Each state's leakage matches the DC operating point; swapping the states, a factor of 2,
    and the min or max state in place of the mean for cell_leakage_power would not pass."""
    cell = C.get(func)
    a = Lb.arc(cell)
    f = figs[corner]
    got = independent[(corner, cell.name)]["leak"]
    tol = S.spec()["liberty"]["leak_match"]
    table = {1: f[(cell.name, "leakage_power", a.pin_in)], 0: f[(cell.name, "leakage_power", f"!{a.pin_in}")]}
    for state in (0, 1):
        assert _close(got[state], table[state], tol), (state, got, table)
        for w in (2 * table[state], table[state] / 2, table[1 - state]):
            assert not _close(got[state], w, tol)
    mean = (got[0] + got[1]) / 2
    assert _close(mean, f[(cell.name, "cell_leakage_power")], tol)
    for w in (min(got[0], got[1]), max(got[0], got[1])):
        assert not _close(w, f[(cell.name, "cell_leakage_power")], tol)


# --------------------------------------------------------------------------- one arc re-simulated
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_one_arc_resimulates_within_its_table(committed, independent, corner, func):
    """cell_rise at the check point on the extracted netlist, within max(5 %, 2 ps); the same
    check on a copy whose value is halved must fail."""
    cell = C.get(func)
    pin = Lb.arc(cell).pin_out
    tol = CH["resim_match"]
    got = independent[(corner, cell.name)]["point"]["cell_rise"]
    table = Lb.table_of(committed[corner], cell.name, pin, "cell_rise")[PI][PJ]
    assert sim.within(got, table, tol["rel"], tol["abs"]), (got, table)
    assert not sim.within(got, table / 2, tol["rel"], tol["abs"])


GATES = {   # each tolerance these checks use: (rel, abs) pairs by the figure kind they apply to
    "resim_match": (CH["resim_match"]["rel"], CH["resim_match"]["abs"]),
    "indep_match time": (CH["indep_match"]["rel"], CH["indep_match"]["abs"]),
    "indep_match cap": (CH["indep_match"]["rel"], CH["indep_match"]["abs_cap"]),
    "leak_match": (S.spec()["liberty"]["leak_match"]["rel"], S.spec()["liberty"]["leak_match"]["abs"]),
}


@pytest.mark.parametrize("gate", sorted(GATES))
def test_tolerance_cases(gate):
    """max(rel, abs): just past each side and kind fails, just inside passes."""
    rel, abs_ = GATES[gate]
    big = abs_ / rel * 4                        # rel dominates
    small = abs_ / rel / 4                      # abs dominates
    for ref, limit in ((big, rel * big), (small, abs_)):
        eps = limit * 1e-3
        for sign in (1, -1):
            assert not sim.within(ref + sign * (limit + eps), ref, rel, abs_)
            assert sim.within(ref + sign * (limit - eps), ref, rel, abs_)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_sense_and_function_against_dc_levels(committed, independent, corner, func):
    """timing_sense and function agree with the extracted netlist's DC output levels; the
    opposite sense would not."""
    import re
    cell = C.get(func)
    a = Lb.arc(cell)
    text = committed[corner]
    body = text[text.index(f"cell (\"{cell.name}\")"):]
    sense = re.search(r"timing_sense : (\w+);", body).group(1)
    function = re.search(r"function : \"([^\"]+)\";", body).group(1)
    level = independent[(corner, cell.name)]["leak"]["out"]
    bits = {v: round(level[v]) for v in (0, 1)}
    assert all(abs(level[v] - bits[v]) < 0.05 for v in (0, 1)), level
    measured = "negative_unate" if bits[0] > bits[1] else "positive_unate"
    assert sense == measured
    assert {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[sense] != measured
    verilog_expr = function.replace("!", "~")
    assert all(Lb.evaluate(verilog_expr, {a.pin_in: v}) == bits[v] for v in (0, 1))
