"""FO4 bench: port order from the netlist, scaled groups, figures against an independent deck,
and the tolerance that compares them, just inside and just past each limit."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from etchsizer.sim import fo4 as bench
from etchsizer import cells
from etchsizer.signoff import extract
from etchsizer.sim import models
from etchsizer.schematic import netlist
from etchsizer.sim import ngspice as sim
from etchsizer import spec as S

from independent_deck import run_independent

CASES = Path(__file__).parent / "cases" / "independent"
CORNERS = list(S.spec()["corners"])
TOL = S.spec()["characterisation"]["fo4_match"]
FIGURES = (*bench.TIME_FIGURES, *bench.CAP_FIGURES[:2])
CELL = "es_sc_hd__inv_1"


# ---------------------------------------------------------------- the independent deck

def test_independent_deck_fits_the_spec_setup():
    """The independent deck has 3 drivers, fanout 4 and loads of 4 then 16: the spec must too."""
    ch = S.spec()["characterisation"]
    assert (ch["fo4_stages"], ch["fo4_fanout"], ch["fo4_load_stages"]) == (3, 4, 2), \
        "tests/cases/independent/fo4.sp is written for this set-up; a new set-up needs a new deck"


# ---------------------------------------------------------------- runs shared by the tests

@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    root = tmp_path_factory.mktemp("bench_nets")
    ours = {f: netlist.write(cells.get(f), root / f"{cells.get(f).name}.spice")
            for f in ("inv_1", "inv_4")}
    # The same cell with its ports in the kit's / an extraction's order.
    text = ours["inv_1"].read_text()
    permuted = root / "permuted.spice"
    permuted.write_text(re.sub(r"(\.SUBCKT es_sc_hd__inv_1)\n\+ A Y VPWR VGND VPB VNB",
                               r"\1 VGND A VNB\n+ VPB VPWR Y", text))
    assert "VGND A VNB\n+ VPB VPWR Y" in permuted.read_text()
    return {"inv_1": ours["inv_1"], "inv_4": ours["inv_4"], "permuted": permuted,
            "kit": S.kit()["kit_spice"], "root": root, **extracted_inv_1(root)}


def extracted_inv_1(root: Path) -> dict:
    """The RC-extracted inv_1, ports in Magic's order."""
    return {"rcx": extract.extract_cell(cells.get("inv_1"), root / "rcx").path}


@pytest.fixture(scope="module")
def runs(nets):
    root = nets["root"]
    jobs = {
        **{("bench", c): lambda c=c: bench.fo4(nets["inv_1"], CELL, c, folder=root / f"b_{c}")
           for c in CORNERS},
        **{("indep", c): lambda c=c: run_independent(c, nets["inv_1"], root / f"i_{c}")
           for c in CORNERS},
        **{("bench_rcx", c): lambda c=c: bench.fo4(nets["rcx"], CELL, c, folder=root / f"br_{c}")
           for c in CORNERS},
        **{("indep_rcx", c): lambda c=c: run_independent(c, nets["rcx"], root / f"ir_{c}")
           for c in CORNERS},
        ("permuted", "tt"): lambda: bench.fo4(nets["permuted"], CELL, "tt", folder=root / "p"),
        ("inv_4", "tt"): lambda: bench.fo4(nets["inv_4"], "es_sc_hd__inv_4", "tt",
                                           folder=root / "i4"),
        ("kit", "tt"): lambda: bench.fo4(nets["kit"], "sky130_fd_sc_hd__inv_1", "tt",
                                         folder=root / "k"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: f.result() for key, f in futures.items()}


# ---------------------------------------------------------------- bench against the deck

@pytest.mark.parametrize("corner", CORNERS)
def test_bench_matches_independent_deck(runs, corner):
    got, ref = runs[("bench", corner)], runs[("indep", corner)]
    print(f"\n{corner}: bench {got['seconds']:.2f} s", {k: round(got[k], 5) for k in FIGURES})
    print(f"{corner}: indep", {k: round(ref[k], 5) for k in FIGURES})
    assert bench.mismatches(got, ref, TOL) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_bench_on_extraction_matches_independent_deck(runs, corner):
    """The report's extracted figures: same bench, same independent deck, Magic's RC netlist."""
    got, ref = runs[("bench_rcx", corner)], runs[("indep_rcx", corner)]
    assert bench.mismatches(got, ref, TOL) == []
    # parasitics must show: the extracted cell is slower and heavier than its schematic
    sch = runs[("bench", corner)]
    assert got["delay_rise"] > sch["delay_rise"] and got["cap"] > sch["cap"]


@pytest.mark.parametrize("corner", CORNERS)
def test_a_swapped_edge_would_be_caught(runs, corner):
    """Rise and fall differ by more than the tolerance, so a swap cannot pass unseen."""
    ref = runs[("indep", corner)]
    got = dict(runs[("bench", corner)])
    for a, b in (("delay_rise", "delay_fall"), ("slew_rise", "slew_fall")):
        got[a], got[b] = got[b], got[a]
    bad = " ".join(bench.mismatches(got, ref, TOL))
    for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        assert key in bad


@pytest.mark.parametrize("corner", CORNERS)
def test_factor_two_and_min_for_max_are_caught(runs, corner):
    ref, good = runs[("indep", corner)], runs[("bench", corner)]
    for factor in (2.0, 0.5):
        doubled = {k: good[k] * factor for k in FIGURES}
        assert len(bench.mismatches(doubled, ref, TOL)) == len(FIGURES)
    slow, fast = ("delay_rise", "delay_fall") if good["delay_rise"] > good["delay_fall"] \
        else ("delay_fall", "delay_rise")
    min_for_max = dict(good, **{slow: good[fast]})
    assert [m.split(":")[0] for m in bench.mismatches(min_for_max, ref, TOL)] == [slow]


@pytest.mark.parametrize("corner", CORNERS)
def test_each_figure_just_inside_passes_just_past_fails(runs, corner):
    ref = runs[("indep", corner)]
    for key in FIGURES:
        abs_ = TOL["abs_cap"] if key in bench.CAP_FIGURES else TOL["abs"]
        limit = max(TOL["rel"] * abs(ref[key]), abs_)
        for side in (+1, -1):
            inside = dict(ref, **{key: ref[key] + side * limit * 0.999})
            past = dict(ref, **{key: ref[key] + side * limit * 1.001})
            assert bench.mismatches(inside, ref, TOL) == [], (key, side)
            assert [m.split(":")[0] for m in bench.mismatches(past, ref, TOL)] == [key], (key, side)


def test_a_missing_figure_fails():
    ref = {"delay_rise": 0.1}
    assert bench.mismatches({}, ref, TOL) != []


@pytest.mark.parametrize("rel_side", [+1, -1])
def test_within_rel_limit(rel_side):
    """Where rel*|ref| exceeds abs, the rel limit decides (each side)."""
    rel, abs_ = TOL["rel"], TOL["abs"]
    ref = 10 * abs_ / rel                       # rel*ref = 10*abs
    lim = rel * ref
    assert sim.within(ref + rel_side * lim * 0.999, ref, rel, abs_)
    assert not sim.within(ref + rel_side * lim * 1.001, ref, rel, abs_)


@pytest.mark.parametrize("abs_side", [+1, -1])
def test_within_abs_limit(abs_side):
    """Where abs exceeds rel*|ref|, the abs limit decides (each side)."""
    rel, abs_ = TOL["rel"], TOL["abs"]
    ref = 0.1 * abs_ / rel                      # rel*ref = abs/10
    assert sim.within(ref + abs_side * abs_ * 0.999, ref, rel, abs_)
    assert not sim.within(ref + abs_side * abs_ * 1.001, ref, rel, abs_)


# ---------------------------------------------------------------- the bench itself

def test_fo4_slope_reaches_the_cell(runs):
    """An FO4 chain of the cell itself: the slope into the cell equals the slope out of it."""
    for key in (("bench", "tt"), ("bench", "ss"), ("kit", "tt"), ("inv_4", "tt")):
        r = runs[key]
        for edge in ("rise", "fall"):
            assert sim.within(r[f"in_slew_{edge}"], r[f"slew_{edge}"], 0.01, 0.0), (key, edge)


def test_port_order_is_read_from_the_netlist(runs, nets):
    assert bench.ports(nets["inv_1"], CELL) == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    assert bench.ports(nets["permuted"], CELL) == ["VGND", "A", "VNB", "VPB", "VPWR", "Y"]
    assert bench.ports(nets["kit"], "sky130_fd_sc_hd__inv_1") == \
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    same, moved = runs[("bench", "tt")], runs[("permuted", "tt")]
    assert {k: moved[k] for k in FIGURES} == {k: same[k] for k in FIGURES}


def test_device_multiplier_scales_the_cell(runs):
    """inv_4 is four inv_1 fingers (m=4 on the devices): 4x the pin load, the same FO4 figures."""
    one, four = runs[("bench", "tt")], runs[("inv_4", "tt")]
    for edge in ("rise", "fall"):
        assert sim.within(four[f"cap_{edge}"], 4 * one[f"cap_{edge}"], 0.01, 0.0)
        assert sim.within(four[f"delay_{edge}"], one[f"delay_{edge}"], 0.01, 0.0)


def test_kit_cell_runs_on_the_same_bench(runs):
    kit, ours = runs[("kit", "tt")], runs[("bench", "tt")]
    assert all(kit[k] > 0 for k in FIGURES)
    # The kit's inv_1 has wider nfets (0.65 um) than ours (0.55 um): a faster fall.
    assert kit["delay_fall"] < ours["delay_fall"]


def test_unknown_subckt_and_wrong_pins_are_refused(nets, tmp_path):
    with pytest.raises(bench.BenchError, match="no .subckt"):
        bench.ports(nets["inv_1"], "es_sc_hd__nosuch")
    with pytest.raises(bench.BenchError, match="needs exactly"):
        bench.fo4_deck(nets["inv_1"], CELL, "tt", pin_in="B")
    two_in = tmp_path / "nand.spice"
    two_in.write_text(".subckt nand2 A B Y VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(bench.BenchError, match="needs exactly"):
        bench.fo4_deck(two_in, "nand2", "tt")


def test_scaling_multiplies_devices_r_and_c_only():
    dev = models.devices()[0]
    assert bench._scaled_element(f"X0 d g s b {dev} w=0.5 l=0.15 m='2'", 3).endswith("m=6")
    assert bench._scaled_element("R1 a b 12.5", 4) == "R1 a b 12.5 m=4"
    assert bench._scaled_element("C7 a b 0.3f", 16) == "C7 a b 0.3f m=16"
    with pytest.raises(bench.BenchError, match="not a FET model"):
        bench._scaled_element("x1 a b vdd 0 vdd 0 sky130_fd_sc_hd__inv_1", 4)
    with pytest.raises(bench.BenchError, match="cannot scale element"):
        bench._scaled_element("D1 a b diode", 4)
    with pytest.raises(bench.BenchError, match="not a number"):
        bench._scaled_element(f"X0 d g s b {dev} m={{k}}", 4)


# ---------------------------------------------------------------- the runner

RC = """* rc
v1 a 0 pwl(0 0 1n 0 1.01n 1)
r1 a b 1k
c1 b 0 1p
.tran 10p 5n
.meas tran t50 when v(b)=0.5
{extra}
.control
run
wrdata rc.txt v(b)
.endc
.end
"""


def test_runner_reads_measures_and_tables(tmp_path):
    result = sim.run(RC.format(extra=""), tmp_path / "ok")
    assert (tmp_path / "ok" / ".spiceinit").read_text().startswith("set num_threads=1")
    # RC = 1 ns: the 50 % point comes ln2 * RC after the step.
    assert abs(result.measures["t50"] - (1.005e-9 + 0.693147e-9)) < 2e-11
    table = result.table("rc.txt")
    assert set(table) == {"time", "v(b)"} and table["v(b)"][-1] > 0.98


def test_runner_raises_on_a_failed_measure(tmp_path):
    with pytest.raises(sim.SimError, match="never"):
        sim.run(RC.format(extra=".meas tran never when v(b)=2"), tmp_path / "bad")


def test_runner_raises_on_an_ngspice_error(tmp_path):
    with pytest.raises(sim.SimError, match="unknown subckt"):
        sim.run(RC.format(extra="x1 a b nosuchcell"), tmp_path / "err")


def test_runner_raises_on_an_expected_but_missing_measure(tmp_path):
    with pytest.raises(sim.SimError, match="ghost"):
        sim.run(RC.format(extra=""), tmp_path / "miss", expect=("ghost",))


def test_scaling_reaches_elements_with_an_inline_comment(tmp_path):
    """Magic ends a floating node's capacitor with `$ **FLOATING`: the multiplier must land on the
    element, not in the comment (it once did, and every extracted FO4 figure came out ~4 % fast)."""
    net = tmp_path / "c.spice"
    net.write_text(".subckt cc A Y\nC0 A Y 0.5f $ **FLOATING\nR0 A Y 10 ; note\n.ends cc\n")
    text = bench.scaled_subckt(net, "cc", 4)
    assert "C0 A Y 0.5f m=4" in text and "R0 A Y 10 m=4" in text
    assert "$" not in text and ";" not in text


@pytest.mark.parametrize("rail", ["low", "high"])
@pytest.mark.parametrize("inside", [True, False])
def test_settle_gate_edges(rail, inside):
    """A node 0.1 % inside the settle margin of its rail passes, 0.1 % past it is flagged."""
    vdd = S.corner("tt")["vdd"]
    margin = S.spec()["characterisation"]["fo4_settle"] * vdd
    offset = margin * (0.999 if inside else 1.001)
    volts = offset if rail == "low" else vdd - offset
    assert (bench.unsettled({"settle_y_dut_rise": volts}, vdd) == []) is inside


def test_a_window_too_short_to_settle_is_refused(nets, monkeypatch):
    """The cold ss corner with each level held 1 ns: the output has not settled when the pin's
    charge stops being counted (C_in came out 1.7 % low that way), so the bench refuses."""
    monkeypatch.setitem(S.spec()["characterisation"], "fo4_half_period", 1.0)
    with pytest.raises(sim.SimError, match="not settled"):
        bench.fo4(nets["rcx"], CELL, "ss_cold", folder=nets["root"] / "short_window")
