"""The latches against their Verilog model: the vector sequence covers what a latch does, the
netlist in ngspice agrees with the model in Icarus at the spec's latch corners, a latch holds a
0 and a 1 through the spec's retention time, and the faults the checks exist for are caught:
the keeper cut (retention), D and the enable swapped on the instance, the enable's sense
flipped in the model (vectors)."""
import re

import pytest

from etchsizer import cells as C
from etchsizer.cells import faults
from etchsizer.views import liberty as Lb
from etchsizer.views import verilog as V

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
def dut(latch, tmp_path_factory):
    """The latch's netlist (path, subckt, ports) the checks run on."""
    return Lb.dut(latch, tmp_path_factory.mktemp(f"dut_{latch.func}"), source=SOURCE)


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


# --------------------------------------------------------------------------- netlist vs model
@pytest.mark.parametrize("corner", CORNERS)
def test_netlist_matches_model(latch, dut, model, tmp_path, corner):
    assert dut.source == SOURCE
    assert V.agree(latch, corner, dut, model, tmp_path) == []


def test_swapped_data_and_enable_is_caught(latch, dut, model, tmp_path):
    swapped = faults.swapped_instance(dut, latch.latch)
    assert swapped.ports != dut.ports
    assert V.agree(latch, CORNERS[0], swapped, model, tmp_path)


def test_flipped_enable_sense_is_caught(latch, dut, model, tmp_path):
    text = model.read_text()
    lt = latch.latch
    start = text.index(f"module {latch.name} ")
    test = re.compile(rf"if \({lt.enable} == 1'b{lt.active}\)")
    body, n = test.subn(f"if ({lt.enable} == 1'b{1 - lt.active})", text[start:], count=1)
    assert n == 1
    bad = tmp_path / "flipped.v"
    bad.write_text(text[:start] + body)
    assert V.agree(latch, CORNERS[0], dut, bad, tmp_path / "run")


# --------------------------------------------------------------------------- retention
@pytest.mark.parametrize("corner", CORNERS)
def test_latch_holds_a_0_and_a_1(latch, dut, tmp_path, corner):
    assert V.retention_failures(latch, corner, dut, tmp_path) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_keeper_cut_loses_the_stored_value(latch, tmp_path, corner):
    """The keeper's output taken off the storage node in the cell's data (etchsizer.cells.faults), so
    its netlist is the schematic whatever SOURCE says: the drawer shares the storage node's diffusion
    between the input stage and the keeper. The same cut on the RC extraction is in
    tests/test_latch_faults.py."""
    cut = faults.keeper_cut(latch)
    cut_dut = Lb.dut(cut, tmp_path / "dut", source="schematic")
    assert faults.CUT_NODE in cut_dut.netlist.read_text()
    assert V.retention_failures(cut, corner, cut_dut, tmp_path / "run")
