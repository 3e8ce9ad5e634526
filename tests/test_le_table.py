"""The fitted logical-effort table: committed against regenerated (spec le.fit_match), the seed it
records, and every library width taken from it (no cell module types a width)."""
import copy
import re

import pytest

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.cell import Device, check_width, legal_width
from etchsizer.le import characterise, seed, stages, table as T

TOL = S.spec()["le"]["fit_match"]


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    """The whole table from scratch: seed scan, stage extractions, every chain session, the fit."""
    table, _ = characterise.characterise(tmp_path_factory.mktemp("le"))
    return table


@pytest.fixture(scope="module")
def committed():
    return T.load()


def test_committed_table_matches_regenerated(committed, regenerated):
    assert T.differences(committed, T.load_text(T.dump(regenerated))) == []


def _leaf(table):
    """(container, key) of the extracted tau at the fit corner: a number the engine sizes with."""
    le = S.spec()["le"]
    return table["tau"][le["fit_view"]], le["fit_corner"]


@pytest.mark.parametrize("factor, fails", [(1 + TOL["rel"] * 0.999, False), (1 + TOL["rel"] * 1.001, True),
                                           (1 - TOL["rel"] * 0.999, False), (1 - TOL["rel"] * 1.001, True)])
def test_fit_match_relative_edges(committed, factor, fails):
    edited = copy.deepcopy(committed)
    where, key = _leaf(edited)
    where[key]["tau"] = committed["tau"][S.spec()["le"]["fit_view"]][key]["tau"] * factor
    # the regenerated side is the reference of the relative tolerance
    assert bool(T.differences(edited, committed)) is fails


@pytest.mark.parametrize("offset, fails", [(0.999, False), (1.001, True), (-0.999, False), (-1.001, True)])
def test_fit_match_absolute_floor_edges(offset, fails):
    """Near zero (an energy that crosses it) the absolute floor decides, on each side."""
    ref = {"energy_fall": 0.0}
    assert bool(T.differences({"energy_fall": offset * TOL["abs"]}, ref)) is fails


RESIDUAL = S.spec()["le"]["fit_match"]["residual"]
RESIDUAL_LEAVES = [("rise", "rms", "rms_time"), ("energy", "rms", "rms_energy"), ("fall", "worst_rel", "worst_rel"),
                   ("energy", "worst_rel", "worst_rel")]


@pytest.mark.parametrize("side", [0.999, 1.001], ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("series, leaf, key", RESIDUAL_LEAVES)
def test_fit_residual_absolute_edges(committed, series, leaf, key, sign, side):
    """A fit's rms or worst residual moved by its absolute tolerance 0.1 % inside or past, each way:
    only past it is a difference, named at that leaf."""
    edited = copy.deepcopy(committed)
    fit = T.fit(edited, "nand2")
    fit[series][leaf] = T.fit(committed, "nand2")[series][leaf] + sign * side * RESIDUAL[key]
    found = T.differences(edited, committed)
    assert len(found) == (side > 1) and all(f"/{series}/{leaf}:" in d for d in found), found


def test_residuals_are_not_compared_relatively(committed):
    """A residual several percent off itself but within its absolute tolerance is no difference;
    the same relative change of a g is."""
    edited = copy.deepcopy(committed)
    fit = T.fit(edited, "nand2")
    fit["rise"]["rms"] *= 1.05
    fit["rise"]["worst_rel"] *= 1.05
    assert T.differences(edited, committed) == []
    fit["rise"]["g"] *= 1.05
    assert [d for d in T.differences(edited, committed) if "/rise/g" in d]


def test_differences_name_missing_keys_and_changed_text(committed):
    edited = copy.deepcopy(committed)
    del edited["stages"]["nor2"]
    edited["seed"]["objective"] = "balance"
    found = T.differences(edited, committed)
    assert any("/stages/nor2: only in the regenerated table" in d for d in found), found
    assert any("/seed/objective" in d for d in found), found


def test_doubled_g_is_a_difference(committed):
    edited = copy.deepcopy(committed)
    fit = T.fit(edited, "nand2")
    fit["mean"]["g"] *= 2
    assert any("/stages/nand2/fits" in d and "/mean/g" in d for d in T.differences(edited, committed))


# ------------------------------------------------------------------ the seed
def test_seed_is_the_scan_minimum_of_mean_fo4(committed):
    steps = committed["seed"]["steps"]
    means = {s["wn"]: s["rise"] + s["fall"] for s in steps}
    assert committed["seed"]["wn"] == min(means, key=means.get)
    assert committed["seed"]["wn"] != max(means, key=means.get)


def test_seed_scan_covers_every_legal_width(committed):
    from etchsizer.layout.stick import finger_limits
    widths = [s["wn"] for s in committed["seed"]["steps"]]
    devs = S.spec()["devices"]
    assert min(widths) == devs["nfet"]["w_min"] and max(widths) == finger_limits()["n"]
    assert all(legal_width("n", w)[1] is None for w in widths)
    assert not any(devs["nfet"]["special_below"] <= w < devs["nfet"]["model_w_min"] for w in widths)


def test_library_inverters_take_the_seed(committed):
    for drive in (1, 4):
        cell = C.get(f"inv_{drive}")
        assert (cell.device("MN").w, cell.device("MP").w) == (committed["seed"]["wn"], committed["seed"]["wp"])
        assert cell.device("MN").nf == cell.device("MP").nf == drive


def test_no_cell_module_types_a_width():
    """Every width comes from the engine or an argument: no decimal literal in a cell module."""
    for path in sorted((S.REPO / "etchsizer" / "cells").glob("*.py")):
        code = re.sub(r'""".*?"""|#.*', "", path.read_text(), flags=re.S)
        typed = re.search(r"\b\d+\.\d+", code)
        assert not typed, f"{path.name} types a number: {typed and typed[0]}"


# ------------------------------------------------------------------ sizing through the table
def test_size_cell_raises_a_too_small_width_and_says_so(committed):
    c_unit = T.fit(committed, "inv")["c_in"]
    tiny = seed.size_cell(["inv"], c_unit / 4, c_unit, committed)
    n_w, _ = tiny.widths[0]["MN"]
    assert n_w == S.spec()["devices"]["nfet"]["w_min"]
    assert any("raised to the n minimum" in note for note in tiny.notes)


def test_size_cell_asks_for_buffering_on_a_large_load(committed):
    c_unit = T.fit(committed, "inv")["c_in"]
    big = seed.size_cell(["inv"], c_unit, 64 * c_unit, committed)
    assert (big.count, big.extra_inverters) == (3, 2)                 # log4 64 = 3 stages
    assert seed.size_cell(["inv"], c_unit, 4 * c_unit, committed).extra_inverters == 0


def test_unknown_stage_is_one_clear_error(committed):
    with pytest.raises(S.EtchError, match="no logical-effort stage 'nand9'"):
        stages.kind("nand9")
    with pytest.raises(S.EtchError, match="no extracted fit of nand9.A"):
        seed.size_cell(["nand9"], 1e-3, 4e-3, committed)


def test_missing_table_is_one_clear_error(tmp_path):
    with pytest.raises(S.EtchError, match="cannot be read.*python -m etchsizer le"):
        T.load(tmp_path / "absent.yaml")


# ------------------------------------------------------------------ widths no model covers
def _gap():
    nfet = S.spec()["devices"]["nfet"]
    return nfet["special_below"], nfet["model_w_min"], S.spec()["devices"]["width_grid"]


def test_model_gap_width_is_refused_and_its_edges_are_not():
    below, model_min, grid = _gap()
    for w, refused in ((round(below - grid, 6), False), (below, True),
                       (round(model_min - grid, 6), True), (model_min, False)):
        dev = Device("MN", "n", d="Y", g="A", s="VGND", w=w)
        if refused:
            with pytest.raises(S.SpecError, match="has no model"):
                check_width("probe", dev)
        else:
            check_width("probe", dev)


def test_legal_width_jumps_the_model_gap():
    below, model_min, grid = _gap()
    assert legal_width("n", below) == (model_min, f"{below:.3f} um raised to {model_min} um: no nfet model covers it")
    assert legal_width("n", round(below - grid, 6)) == (round(below - grid, 6), None)
    assert legal_width("n", model_min) == (model_min, None)
