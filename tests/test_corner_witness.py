"""The corner witness (etchsizer.sim.witness): a run's temperature, supply and model section read
back from the run itself. Every spec corner's witness differs from every other's; each term alone
(section, temperature, supply) is named when only it is wrong; the tolerance's gate just inside and
past for each figure and side; and the latch vector and retention checks refuse a run whose deck
loaded the typical corner's lines while it was asked for another.
"""
import itertools

import pytest

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import models
from etchsizer.sim import ngspice as sim
from etchsizer.sim import witness as W
from etchsizer.views import liberty as Lb
from etchsizer.views import verilog as V

CORNERS = list(S.spec()["corners"])
TOL = S.spec()["characterisation"]["corner_witness"]
EDGE = 0.001                       # 0.1 % inside or past a limit


def _deck(section: str, temp: float, vdd: float) -> str:
    """The witness on the trimmed library with the lines given (as a product deck would load them)."""
    path, _ = models.library("tt")
    return "\n".join([f".lib {path} {section}", f".temp {temp}", f"vdd vdd 0 {vdd}",
                      *W.lines("vdd", "1n"), ".tran 0.1n 1n", ".end"]) + "\n"


def _run(deck: str, folder) -> dict:
    return W.read(sim.run(deck, folder, name="w").measures)


@pytest.mark.parametrize("corner", CORNERS)
def test_product_deck_head_gives_its_corner_witness_and_no_other(corner, tmp_path):
    """A deck headed by the product's corner lines agrees with the plain deck of its corner and
    differs from every other corner's."""
    deck = sim.corner_header(corner) + f"vdd vdd 0 {sim.supply(corner)}\n" + "\n".join(
        [*W.lines("vdd", "1n"), ".tran 0.1n 1n", ".end"]) + "\n"
    got = _run(deck, tmp_path)
    assert W.differences(got, W.expected(corner)) == []
    for other in CORNERS:
        if other != corner:
            assert W.differences(got, W.expected(other)), (corner, other)


def test_every_pair_of_corners_differs_in_the_currents():
    """Temperature and supply read directly tell a corner only in part (ss and ss_cold share their
    supply, the sections carry neither): the currents differ between every two corners."""
    for a, b in itertools.combinations(CORNERS, 2):
        named = W.differences(W.expected(a), W.expected(b))
        assert any(d.startswith("idn") for d in named) and any(d.startswith("idp") for d in named), (a, b)


def _off(corner: str, **wrong) -> dict:
    c = dict(S.corner(corner))
    c.update(wrong)
    return c


@pytest.mark.parametrize("term", ["section", "temp", "vdd"])
def test_each_term_alone_is_named(term, tmp_path):
    """At ss, one of the three taken from tt: the section alone shows in the currents only; the
    temperature and the supply are named themselves (and move the currents too)."""
    ss, tt = S.corner("ss"), S.corner("tt")
    c = {"section": ss["section"], "temp": ss["temp"], "vdd": ss["vdd"]}
    c[term] = tt[term]
    named = {d.split()[0] for d in W.differences(_run(_deck(c["section"], c["temp"], c["vdd"]), tmp_path),
                                                  W.expected("ss"))}
    assert named == {"section": {"idn", "idp"}, "temp": {"temp", "idn", "idp"},
                     "vdd": {"vdd", "idn", "idp"}}[term]
    assert W.problems({f"es_w_{k}": v for k, v in W.expected("tt").items()}, "ss")


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("figure", W.FIGURES)
def test_tolerance_edge(figure, sign, side):
    """One figure moved from the corner's by its tolerance 0.1 % inside or past, each way."""
    want = W.expected("ss")
    got = dict(want)
    rel = figure in ("idn", "idp")
    limit = TOL["rel"] if rel else TOL[f"{figure}_abs"]
    step = limit * (1 - EDGE if side == "inside" else 1 + EDGE)
    got[figure] = want[figure] * (1 + sign * step) if rel else want[figure] + sign * step
    named = [d.split()[0] for d in W.differences(got, want)]
    assert named == ([] if side == "inside" else [figure])


def test_a_run_without_witness_is_refused():
    with pytest.raises(W.CornerError, match="no corner witness"):
        W.read({"es_w_temp": 25.0})


# --------------------------------------------------------------------------- the checks that claim a corner
def _typical_head(monkeypatch):
    """Every deck head loads tt's section and temperature whatever corner it is asked (the supply
    stays the corner's): the bug the witness exists for."""
    real = sim.corner_header
    monkeypatch.setattr(sim, "corner_header", lambda corner, library=None: real("tt", library))


@pytest.fixture(scope="module")
def schematic_duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("duts")
    return {f: Lb.dut(C.get(f), folder / f, "schematic") for f in ("inv_1", "lat_p_1")}


@pytest.mark.parametrize("func", ["inv_1", "lat_p_1"])
def test_vector_check_at_ss_on_typical_lines_is_refused(func, schematic_duts, monkeypatch, tmp_path):
    cell = C.get(func)
    assert V.agree(cell, "ss", schematic_duts[func], V.view_path(), tmp_path / "ok") == []
    _typical_head(monkeypatch)
    with pytest.raises(W.CornerError, match="not run at ss"):
        V.agree(cell, "ss", schematic_duts[func], V.view_path(), tmp_path / "bad")


def test_retention_at_ss_on_typical_lines_is_refused(schematic_duts, monkeypatch, tmp_path):
    cell = C.get("lat_p_1")
    assert V.retention_failures(cell, "ss", schematic_duts["lat_p_1"], tmp_path / "ok") == []
    _typical_head(monkeypatch)
    with pytest.raises(W.CornerError, match="not run at ss"):
        V.retention_failures(cell, "ss", schematic_duts["lat_p_1"], tmp_path / "bad")
