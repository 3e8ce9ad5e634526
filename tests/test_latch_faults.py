"""The planted faults of the latches (etchsizer.cells.faults), each caught by the check that exists for
it, on both latches, beside its passing twin: the unfaulted cell through the same path (netlist, bench
settings, corner) passes, so a check that refused everything would fail here.

  D and the clock pin swapped on the bench's instance (schematic)      the bench (BenchError)
  D and the clock pin swapped in the drawing, RC-extracted             the bench; LVS fails on the same
                                                                       damage in tests/test_latch_damage.py
                                                                       (test_damaged_latch_fails_lvs,
                                                                       lat_p_1-inputs_swapped, lat_n_1-...)
  the keeper cut in the cell's data (schematic)                        the bench; retention in
                                                                       tests/test_latch_vectors.py
                                                                       (test_keeper_cut_loses_the_stored_value)
  the keeper cut in the RC extraction, at a typical and a slow corner   the bench and retention
  the input stage halved (two in series of the same width per device:  setup rises on the bench by more than
  the models have no bin below the minimum widths the stage sits at)   its stated resolution, both D edges

Every simulation of the module runs once, through one pool of two workers (the machine is shared).
"""
import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.cells import faults as F
from etchsizer.signoff import damage, devices, extract
from etchsizer.sim import cse
from etchsizer.views import liberty as lb
from etchsizer.views import verilog as V

LATCHES = ["lat_p_1", "lat_n_1"]
CORNERS = V.latch_corners()            # a typical and a slow corner (spec views.verilog.latch.corners)
TYPICAL = CORNERS[0]
STAGE_IN = ({"MNd", "MPd"}, {"MNc", "MPc"})        # (gated by D, clocked), as etchsizer.cells.latch names them
KEEPER = ({"MNfb", "MPfb"}, {"MNfc", "MPfc"})       # (gated by Q, clocked)


# --------------------------------------------------------------------------- the topology (no simulation)
@pytest.mark.parametrize("func", LATCHES)
def test_stages_are_found_by_topology(func):
    cell = C.get(func)
    stage_in, keeper = F.storage_stages(cell.devices, {}, cell.latch, cell.name)
    assert (set(stage_in.gated), set(stage_in.clocked)) == STAGE_IN
    assert (set(keeper.gated), set(keeper.clocked)) == KEEPER
    assert stage_in.output == keeper.output == cell.device("MNo").g          # the storage node drives Q's inverter


@pytest.mark.parametrize("func", LATCHES)
def test_keeper_cut_moves_only_the_keepers_output(func):
    cell = C.get(func)
    cut = F.keeper_cut(cell)
    changed = {a.name: (a, b) for a, b in zip(cell.devices, cut.devices) if a != b}
    assert set(changed) == KEEPER[1]
    store = cell.device("MNo").g
    for old, new in changed.values():
        moved = [end for end in ("d", "s") if getattr(old, end) != getattr(new, end)]
        assert len(moved) == 1 and getattr(old, moved[0]) == store
    assert len({getattr(new, end) for old, new in changed.values() for end in ("d", "s")} - {
        getattr(old, end) for old, _ in changed.values() for end in ("d", "s")}) == 1      # one new node


@pytest.mark.parametrize("func", LATCHES)
def test_halved_input_stage_is_two_in_series_of_the_same_width(func):
    cell = C.get(func)
    half = F.halved_input_stage(cell)
    names = set.union(*STAGE_IN)
    assert len(half.devices) == len(cell.devices) + len(names)
    for name in names:
        dev = cell.device(name)
        pair = [half.device(name), half.device(f"{name}s")]
        assert {d.w for d in pair} == {dev.w} and {d.g for d in pair} == {dev.g}
        ends = [x for d in pair for x in (d.d, d.s)]
        inner = [n for n in ends if ends.count(n) == 2]
        assert len(set(inner)) == 1 and sorted(set(ends) - set(inner)) == sorted({dev.d, dev.s})
    for name in {d.name for d in cell.devices} - names:
        assert half.device(name) == cell.device(name)
    half.validate()


def test_faults_refuse_what_is_not_a_latch():
    with pytest.raises(F.FaultError, match="not a latch"):
        F.keeper_cut(C.get("inv_1"))
    with pytest.raises(F.FaultError, match="not a latch"):
        F.halved_input_stage(C.get("inv_1"))


def test_a_keeper_not_gated_by_q_is_refused():
    """A cell whose feedback is gated by another node than Q (Q's own inverter moved onto a buffer)
    has no keeper gated by Q: the fault says so rather than cutting something else."""
    cell = C.get("lat_p_1")
    moved = dataclasses.replace(cell, devices=tuple(
        dataclasses.replace(d, g="Qb") if d.name in KEEPER[0] else d for d in cell.devices))
    with pytest.raises(F.FaultError, match="gated by Q"):
        F.keeper_cut(moved)


def test_the_fault_sweep_keeps_the_library_step():
    lib = S.spec()["cse_bench"]["sweep"]
    got = F.fault_sweep()
    step = lambda s: (s["first"] - s["last"]) / (s["points"] - 1)
    assert got["first"] == S.spec()["faults"]["sweep_first"] > lib["first"] and got["last"] == lib["last"]
    assert step(got) == pytest.approx(step(lib), rel=1e-9)
    assert F.setup_resolution() == pytest.approx(step(lib) / 2 ** S.spec()["cse_bench"]["refine"], rel=1e-9)


# --------------------------------------------------------------------------- every simulation, once
def _netlists(root):
    """(func, what) -> (cell record, Dut) of every netlist the tests run."""
    out = {}
    for func in LATCHES:
        cell = C.get(func)
        folder = root / func
        sch = lb.dut(cell, folder / "schematic", "schematic")
        drawn = F.extracted_drawing(cell, damage.drawing(cell), folder / "drawn")
        out[(func, "schematic")] = (cell, sch)
        out[(func, "swapped instance")] = (cell, F.swapped_instance(sch, cell.latch))
        cut = F.keeper_cut(cell)
        out[(func, "keeper cut")] = (cut, lb.dut(cut, folder / "keeper_cut", "schematic"))
        half = F.halved_input_stage(cell)
        out[(func, "halved")] = (half, lb.dut(half, folder / "halved", "schematic"))
        out[(func, "drawn")] = (cell, drawn)
        out[(func, "swapped drawn")] = (cell, F.swapped_pins_drawn(cell, folder / "swapped_drawn"))
        out[(func, "keeper cut extracted")] = (cell, F.keeper_cut_netlist(drawn, cell.latch, folder / "cut_rcx").dut)
    return out


SCHEMATIC = ("schematic", "swapped instance", "keeper cut", "halved")
BENCHES = [(what, TYPICAL) for what in ("schematic", "swapped instance", "keeper cut", "halved", "drawn",
                                        "swapped drawn", "keeper cut extracted")] + \
          [(what, k) for k in CORNERS[1:] for what in ("schematic", "halved", "drawn", "keeper cut extracted")]
RETENTION = [(what, k) for k in CORNERS for what in ("drawn", "keeper cut extracted")]


@pytest.fixture(scope="module")
def nets(build_dir):
    return _netlists(build_dir / "latch_faults")


@pytest.fixture(scope="module")
def runs(nets, build_dir):
    """(func, what, corner, "bench" or "retention") -> BenchResult, {stored: Q's level}, or the exception raised."""
    root = build_dir / "latch_faults"
    ref = cse.reference(root / "reference")

    def run(job):
        func, what, corner, check = job
        cell, dut = nets[(func, what)]
        folder = root / func / what.replace(" ", "_") / corner / check
        try:
            if check == "retention":
                return V.retention_levels(cell, corner, dut, folder)
            sweep = F.fault_sweep() if what in SCHEMATIC else None
            return cse.bench(dut, cell.latch, corner, folder, ref=ref, cache=root, sweep=sweep)[0]
        except Exception as err:          # kept for the test that reads it
            return err
    jobs = [(func, what, k, "bench") for func in LATCHES for what, k in BENCHES] + \
           [(func, what, k, "retention") for func in LATCHES for what, k in RETENTION]
    for k in CORNERS:
        cse.fo4_slope(k, ref, root)
    with ThreadPoolExecutor(max_workers=cse.MAX_PARALLEL) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


def passed(runs, func, what, corner):
    """The twin's bench: a whole result, no error."""
    got = runs[(func, what, corner, "bench")]
    if isinstance(got, Exception):
        raise got
    assert isinstance(got, cse.BenchResult) and got.cell == C.get(func).name
    return got


def refused(runs, func, what, corner, match):
    got = runs[(func, what, corner, "bench")]
    assert isinstance(got, cse.BenchError), got
    assert match in str(got), str(got)
    return str(got)


# --------------------------------------------------------------------------- D and the clock pin swapped
@pytest.mark.parametrize("func", LATCHES)
def test_d_and_clock_swapped_on_the_instance_is_caught(func, runs):
    passed(runs, func, "schematic", TYPICAL)
    refused(runs, func, "swapped instance", TYPICAL, "not a latch")


@pytest.mark.parametrize("func", LATCHES)
def test_d_and_clock_pins_swapped_in_the_drawing_are_caught(func, nets, runs):
    """The damaged GDS went through the extraction script: its netlist holds parasitics, and the port
    called D now gates what the clock pin gates in the undamaged extraction."""
    cell, swapped = nets[(func, "swapped drawn")]
    _, drawn = nets[(func, "drawn")]
    text = swapped.netlist.read_text()
    assert swapped.source == "extracted" and any(ln.startswith("R") for ln in text.splitlines())
    assert any(ln.startswith("C") for ln in text.splitlines())
    lt = cell.latch
    assert devices.census(swapped.netlist, swapped.subckt, lt.data).gate_w == \
        devices.census(drawn.netlist, drawn.subckt, lt.enable).gate_w
    assert devices.census(swapped.netlist, swapped.subckt, lt.data).gate_w != \
        devices.census(drawn.netlist, drawn.subckt, lt.data).gate_w
    passed(runs, func, "drawn", TYPICAL)
    refused(runs, func, "swapped drawn", TYPICAL, "not a latch")


def test_the_undamaged_drawing_extracts_as_the_cell_does(nets, tmp_path):
    """The twins' path (etchsizer.signoff.damage.write, then the extraction script) gives the netlist the
    library's own extraction gives."""
    cell, drawn = nets[("lat_p_1", "drawn")]
    own = extract.extract_cell(cell, tmp_path)
    assert own.path.read_text() == drawn.netlist.read_text()


# --------------------------------------------------------------------------- the keeper cut
@pytest.mark.parametrize("func", LATCHES)
def test_keeper_cut_in_the_cell_data_is_caught_by_the_bench(func, nets, runs):
    _, dut = nets[(func, "keeper cut")]
    assert f"_{F.CUT_NODE}" in dut.netlist.read_text()
    passed(runs, func, "schematic", TYPICAL)
    refused(runs, func, "keeper cut", TYPICAL, "floats")


@pytest.mark.parametrize("func", LATCHES)
def test_keeper_cut_in_the_extraction_moves_two_terminals(func, nets):
    """The damaged netlist is the extraction with exactly the keeper's two clocked devices' terminals
    moved off the storage node (the net of the input stage's output and of Q's inverter's gate)."""
    cell, drawn = nets[(func, "drawn")]
    _, cut = nets[(func, "keeper cut extracted")]
    before, after = drawn.netlist.read_text().splitlines(), cut.netlist.read_text().splitlines()
    assert len(before) == len(after)
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(changed) == 2
    net_of = devices.nets(drawn.netlist, drawn.subckt)
    fets = {f.name: f for f in devices.fets(drawn.netlist, drawn.subckt)}
    out_inverter = [f for f in fets.values() if net_of.get(f.d) == cell.latch.output or net_of.get(f.s) == cell.latch.output]
    store = {net_of.get(f.g, f.g) for f in out_inverter}
    assert len(store) == 1
    for a, b in changed:
        gone = set(a.split()) - set(b.split())
        assert len(gone) == 1 and net_of.get(*gone, None) in store
        assert F.CUT_NODE in b.split()
        assert net_of.get(fets[a.split()[0]].g) != cell.latch.output         # a clocked device, not one gated by Q
    assert sum(ln.startswith(("R", "C")) for ln in after) == sum(ln.startswith(("R", "C")) for ln in before) > 0


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", LATCHES)
def test_keeper_cut_in_the_extraction_is_caught(func, corner, runs):
    """The bench sees the storage node left at a mid level near the closing edge; retention sees the
    stored value lost over views.verilog.latch.hold. The undamaged extraction passes both. The bench
    sees it only on the sweep points whose D edge lands near the closing edge, where the floating node
    is left off its rail (elsewhere it sits on a rail for the ns the cycle lasts and droops over ms):
    retention is the check with the wide margin."""
    passed(runs, func, "drawn", corner)
    refused(runs, func, "keeper cut extracted", corner, "floats")
    twin, cut = (runs[(func, what, corner, "retention")] for what in ("drawn", "keeper cut extracted"))
    for got in (twin, cut):
        if isinstance(got, Exception):
            raise got
    print(f"\n{func} {corner}: Q's level after the hold, stored 0/1: undamaged {twin}, keeper cut {cut}")
    assert twin == {0: 0, 1: 1}
    assert [s for s, level in cut.items() if level != s]


# --------------------------------------------------------------------------- the input stage halved
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", LATCHES)
def test_halved_input_stage_raises_setup(func, corner, runs):
    """Same view (schematic), same bench and sweep for both: setup of both D edges rises by more than the
    bench's stated resolution (each setup is conservative by at most one final bracket)."""
    normal, half = passed(runs, func, "schematic", corner), passed(runs, func, "halved", corner)
    resolution = F.setup_resolution()
    for edge in ("rise", "fall"):
        for got in (normal, half):
            assert got.setup_bracket[edge] == pytest.approx(resolution, rel=1e-6)
            assert len(cse.sweep_data(got, edge)) == F.fault_sweep()["points"]
        before, after = getattr(normal, f"setup_{edge}"), getattr(half, f"setup_{edge}")
        print(f"\n{func} {corner} setup {edge}: {before * 1e3:.1f} ps -> {after * 1e3:.1f} ps")
        assert after - before > resolution
