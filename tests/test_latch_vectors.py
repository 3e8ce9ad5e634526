"""The latches against their Verilog model: the vector sequence covers what a latch does, the
netlist in ngspice agrees with the model in Icarus at the spec's latch corners, a latch holds a
0 and a 1 through the spec's retention time, and the faults the checks exist for are caught:
the keeper cut (retention, a verdict that holds a decade below the deck's gmin), D and the enable swapped on the instance, the enable's sense
flipped in the model (vectors).

Time: the latches' extractions, then every simulation of the module (ngspice, with Icarus beside it
where the model is compared), go through one pool (tests/pooled.py); each test reads its own result."""
import re

import pytest

from etchsizer import cells as C
from etchsizer.cells import faults
from etchsizer.views import liberty as Lb
from etchsizer.views import verilog as V

import pooled

# The netlist the latches are checked on. One-line switch: "extracted" (their RC extraction,
# through etchsizer.signoff.extract.extract_cell) once the drawer draws the latches.
SOURCE = "extracted"

LATCHES = sorted(c.func for c in C.all_cells() if c.sequential)
CORNERS = V.latch_corners()


def test_the_library_has_both_latches():
    assert {C.get(f).latch.active for f in LATCHES} == {0, 1}


@pytest.fixture(scope="module", params=LATCHES)
def latch(request):
    return C.get(request.param)


@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    """Each latch's netlist (path, subckt, ports) the checks run on, made through one pool."""
    return pooled.run({f: (Lb.dut, C.get(f), tmp_path_factory.mktemp(f"dut_{f}"), SOURCE) for f in LATCHES})


@pytest.fixture(scope="module")
def dut(latch, duts):
    return pooled.result(duts, latch.func)


@pytest.fixture(scope="module")
def model():
    """The committed model (test_verilog holds it equal to the writer's text)."""
    return V.view_path()


# --------------------------------------------------------------------------- the sequence
def _events(cell, vecs) -> set:
    """What each vector change exercises, by a latch's definition worked out here."""
    d, en, a = cell.latch.data, cell.latch.enable, cell.latch.active
    events, q = set(), vecs[0][d]
    for prev, cur in zip(vecs, vecs[1:]):
        was_open, is_open = prev[en] == a, cur[en] == a
        if was_open and is_open and prev[d] != cur[d]:
            events.add(("transparent", prev[d], cur[d]))
        elif not was_open and not is_open and prev[d] != cur[d]:
            events.add(("held", q, prev[d], cur[d]))
        elif not was_open and is_open:
            events.add(("reopened", q, cur[d]))
        q = cur[d] if is_open else q
    return events


def test_latch_vectors_cover_what_a_latch_does(latch):
    vecs = V.vectors(latch)
    lt = latch.latch
    assert vecs[0][lt.enable] == lt.active                       # starts transparent: never x
    assert all(sorted(v) == sorted(latch.inputs) for v in vecs)
    assert all(sum(u[p] != v[p] for p in latch.inputs) == 1 for u, v in zip(vecs, vecs[1:]))
    assert _events(latch, vecs) >= {
        ("transparent", 0, 1), ("transparent", 1, 0),
        ("held", 0, 0, 1), ("held", 0, 1, 0), ("held", 1, 0, 1), ("held", 1, 1, 0),
        ("reopened", 0, 1), ("reopened", 1, 0)}


def test_model_follows_the_latch_definition(latch, model, tmp_path):
    """Icarus on the model gives what a latch does, with no x after the first vector."""
    vecs = V.vectors(latch)
    got = V.icarus(latch, model, vecs, tmp_path)
    assert got == V.expected(latch, vecs)
    assert all(row[latch.latch.output] in (0, 1) for row in got)


# --------------------------------------------------------------------------- every simulation, one pool
def _flipped_model(latch, model, folder):
    """The model with the first test of the latch's enable level turned to the other level."""
    text = model.read_text()
    lt = latch.latch
    start = text.index(f"module {latch.name} ")
    test = re.compile(rf"if \({lt.enable} == 1'b{lt.active}\)")
    body, n = test.subn(f"if ({lt.enable} == 1'b{1 - lt.active})", text[start:], count=1)
    assert n == 1
    bad = folder / "flipped.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(text[:start] + body)
    return bad


def _keeper_cut_job(latch, corner, folder):
    """The keeper-cut latch's retention at `corner` on its schematic netlist: (that netlist, its failures)."""
    cut = faults.keeper_cut(latch)
    cut_dut = Lb.dut(cut, folder / "dut", source="schematic")
    return _keeper_cut_retention, cut, corner, cut_dut, folder / "run"


def _keeper_cut_retention(cut, corner, cut_dut, folder):
    return cut_dut, V.retention_failures(cut, corner, cut_dut, folder)


def _latch_jobs(func, duts, model, folder):
    """{key: job} of one latch's simulations; a job whose input cannot be made fails its own test."""
    latch = C.get(func)
    dut = lambda: pooled.result(duts, func)
    jobs = {}
    for k in CORNERS:
        jobs[("agree", func, k)] = pooled.job(lambda: (V.agree, latch, k, dut(), model, folder / "agree" / k))
        jobs[("retention", func, k)] = pooled.job(lambda: (V.retention_failures, latch, k, dut(),
                                                           folder / "retention" / k))
        jobs[("keeper_cut", func, k)] = pooled.job(_keeper_cut_job, latch, k, folder / "keeper_cut" / k)
    jobs[("swapped", func)] = pooled.job(lambda: (V.agree, latch, CORNERS[0],
                                                  faults.swapped_instance(dut(), latch.latch), model,
                                                  folder / "swapped"))
    jobs[("flipped", func)] = pooled.job(lambda: (V.agree, latch, CORNERS[0], dut(),
                                                  _flipped_model(latch, model, folder / "flipped"),
                                                  folder / "flipped" / "run"))
    return jobs


@pytest.fixture(scope="module")
def sims(duts, model, tmp_path_factory):
    """Every simulation below of both latches, through one pool."""
    jobs = {}
    for func in LATCHES:
        jobs.update(_latch_jobs(func, duts, model, tmp_path_factory.mktemp(f"sims_{func}")))
    return pooled.run(jobs)


# --------------------------------------------------------------------------- netlist vs model
@pytest.mark.parametrize("corner", CORNERS)
def test_netlist_matches_model(latch, dut, sims, corner):
    assert dut.source == SOURCE
    assert pooled.result(sims, ("agree", latch.func, corner)) == []


def test_swapped_data_and_enable_is_caught(latch, dut, sims):
    swapped = faults.swapped_instance(dut, latch.latch)
    assert swapped.ports != dut.ports
    assert pooled.result(sims, ("swapped", latch.func))


def test_flipped_enable_sense_is_caught(latch, sims):
    assert pooled.result(sims, ("flipped", latch.func))


# --------------------------------------------------------------------------- retention
@pytest.mark.parametrize("corner", CORNERS)
def test_latch_holds_a_0_and_a_1(latch, sims, corner):
    assert pooled.result(sims, ("retention", latch.func, corner)) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_keeper_cut_loses_the_stored_value(latch, sims, corner):
    """The keeper's output taken off the storage node in the cell's data (etchsizer.cells.faults), so
    its netlist is the schematic whatever SOURCE says: the drawer shares the storage node's diffusion
    between the input stage and the keeper. The same cut on the RC extraction is in
    tests/test_latch_faults.py."""
    cut_dut, failures = pooled.result(sims, ("keeper_cut", latch.func, corner))
    assert faults.CUT_NODE in cut_dut.netlist.read_text()
    assert failures


NGSPICE_DEFAULT_GMIN = 1e-12          # S, what a deck that sets no gmin runs at


def test_a_retention_verdict_resting_on_gmin_is_refused(latch, tmp_path, monkeypatch):
    """The keeper-cut latch at the typical corner, run at ngspice's default gmin and a decade lower: there
    gmin, not the cell, drains the floating node, the stored values lost differ between the two runs,
    and the check refuses to give a verdict."""
    cut = faults.keeper_cut(latch)
    cut_dut = Lb.dut(cut, tmp_path / "dut", source="schematic")
    monkeypatch.setattr(V, "retention_gmins", lambda: (NGSPICE_DEFAULT_GMIN, NGSPICE_DEFAULT_GMIN / 10))
    with pytest.raises(V.VerilogError, match="moves with gmin"):
        V.retention_failures(cut, CORNERS[0], cut_dut, tmp_path / "run")
