"""The engine's path check (reports/le.md, "Path check") against the independent path deck of
tests/independent_le.py: the same circuit (spec le.path, copies per stage from the report) from
plain instance lines of the extracted unit stages, measured with its own .meas lines, at every
corner of le.path.

  * the report's "simulated" column agrees with the deck (le.indep_match.path);
  * the engine's prediction (the report's "predicted" column, and pathcheck.predicted from the
    committed table) lies within le.path.match of the deck: the gate holds on an independent
    simulation;
  * a table with the NAND2's g doubled, or with every stage's rise and fall fits swapped, fails
    that gate; the gate's limits, each kind (edge, mean) and side, just inside and 0.1 % past.

Two ngspice runs (tt and ss, side by side) and two extractions."""
import copy
from concurrent.futures import ThreadPoolExecutor

import pytest

from etchsizer import spec as S
from etchsizer.le import pathcheck, report, stages, table as T
from etchsizer.signoff.extract import extract_cell
from etchsizer.sim import ngspice as sim

import independent_le as I

CFG = S.spec()["le"]["path"]
TOL = S.spec()["le"]["indep_match"]["path"]
GATE = CFG["match"]
VIEW = S.spec()["le"]["fit_view"]
EDGES = ("rise", "fall")


def close(got: float, ref: float) -> bool:
    return sim.within(got, ref, TOL["rel"], TOL["abs"])


@pytest.fixture(scope="module")
def committed():
    rows = report.read_path(report.REPORT.read_text())
    assert set(rows) == {(c, e) for c in CFG["corners"] for e in EDGES}, sorted(rows)
    return rows


@pytest.fixture(scope="module")
def copies(committed):
    found = {tuple(r["copies"]) for r in committed.values()}
    assert len(found) == 1 and len(next(iter(found))) == len(CFG["stages"]), found
    return list(next(iter(found)))


@pytest.fixture(scope="module")
def table():
    return T.load()


@pytest.fixture(scope="module")
def unit_nets(table, tmp_path_factory):
    """{stage: (extracted netlist, subckt)} of the path's unit stages at the table's seed widths."""
    root = tmp_path_factory.mktemp("le_path_stages")
    seed = table["seed"]
    out = {}
    for name in dict.fromkeys(["inv", *CFG["stages"]]):
        rcx = extract_cell(stages.unit_cell(name, seed["wn"], seed["wp"]), root / name)
        out[name] = (rcx.path, rcx.subckt)
    return out


@pytest.fixture(scope="module")
def independent(committed, copies, unit_nets, tmp_path_factory):
    """{(corner, edge): path delay ns} from the independent deck, one run per corner."""
    root = tmp_path_factory.mktemp("le_path")
    nets = {name: I.read_net(path, subckt) for name, (path, subckt) in unit_nets.items()}

    def one(corner):
        return corner, I.path(nets, copies, corner, root / corner)
    with ThreadPoolExecutor(max_workers=2) as pool:                 # one ngspice thread each
        runs = dict(pool.map(one, CFG["corners"]))
    return {(c, e): runs[c][e] for c in CFG["corners"] for e in EDGES}


def rows(predicted: dict, simulated: dict) -> list:
    """pathcheck.misses' rows from {(corner, edge): ns} of each side."""
    return [{"corner": c, "edge": e, "predicted": predicted[(c, e)], "simulated": simulated[(c, e)]}
            for c in CFG["corners"] for e in EDGES]


def engine(table: dict, n: list) -> dict:
    return {(c, e): pathcheck.predicted(table, n, c, e) for c in CFG["corners"] for e in EDGES}


# ------------------------------------------------------------------------------ the simulation

def test_report_simulated_column_matches_the_independent_deck(committed, independent):
    for key, ns in sorted(independent.items()):
        got = committed[key]["simulated"]
        print(f"\n{key}: report {got * 1e3:.1f} ps, independent {ns * 1e3:.2f} ps ({got / ns - 1:+.4%})", end="")
    assert [k for k in independent if not close(committed[k]["simulated"], independent[k])] == []


def test_product_path_run_matches_the_independent_deck_and_proves_its_corner(table, unit_nets, independent,
                                                                              monkeypatch, tmp_path):
    """pathcheck.run, the report's own simulation, agrees with the independent deck at every corner;
    with its deck head loading tt's section and temperature at every corner, its corner witness
    refuses the first corner that is not tt."""
    from etchsizer.sim import witness
    got = {(r["corner"], r["edge"]): r["simulated"] for r in pathcheck.run(table, tmp_path / "ok", nets=unit_nets)}
    assert set(got) == set(independent)
    assert [k for k in independent if not close(got[k], independent[k])] == []
    real = sim.corner_header
    monkeypatch.setattr(sim, "corner_header", lambda corner, library=None: real("tt", library))
    with pytest.raises(witness.CornerError, match="not run at"):
        pathcheck.run(table, tmp_path / "typical", nets=unit_nets)


def test_a_swapped_edge_or_corner_or_doubled_delay_would_be_caught(committed, independent):
    """The deck tells the report's edges and corners apart: each other row's figure, and twice
    or half the right one, fail against it."""
    missed = []
    for key, ref in independent.items():
        sim_ = committed[key]["simulated"]
        wrong = {"x2": 2 * sim_, "x0.5": sim_ / 2,
                 **{f"row {k}": committed[k]["simulated"] for k in committed if k != key}}
        missed += [(key, what) for what, value in wrong.items() if close(value, ref)]
    assert missed == []


@pytest.mark.parametrize("side", [+1, -1])
def test_indep_tolerance_edges(side):
    """le.indep_match.path, rel or abs when larger: just inside passes, 0.1 % past fails."""
    assert TOL["rel"] > 0 and TOL["abs"] > 0
    for ref in (TOL["abs"] / TOL["rel"] * 4, TOL["abs"] / TOL["rel"] / 4):
        limit = max(TOL["rel"] * ref, TOL["abs"])
        assert close(ref + side * limit * 0.999, ref)
        assert not close(ref + side * limit * 1.001, ref)


# ------------------------------------------------------------------------------ the engine's gate

def test_report_prediction_passes_the_gate_on_the_independent_deck(committed, independent):
    predicted = {k: r["predicted"] for k, r in committed.items()}
    for key in sorted(independent):
        print(f"\n{key}: report's prediction {predicted[key] / independent[key] - 1:+.2%} off the independent deck",
              end="")
    assert pathcheck.misses(rows(predicted, independent)) == []


def test_engine_prediction_from_the_table_passes_the_gate(table, copies, independent):
    predicted = engine(table, copies)
    for key in sorted(independent):
        print(f"\n{key}: engine {predicted[key] * 1e3:.1f} ps, independent {independent[key] * 1e3:.1f} ps "
              f"({predicted[key] / independent[key] - 1:+.2%})", end="")
    assert pathcheck.misses(rows(predicted, independent)) == []


@pytest.mark.parametrize("corner", CFG["corners"])
def test_a_doubled_nand2_g_fails_the_gate(table, copies, independent, corner):
    bad = copy.deepcopy(table)
    fits = T.fit(bad, "nand2", view=VIEW, corner=corner)
    for edge in ("rise", "fall", "mean"):
        fits[edge]["g"] *= 2
    misses = pathcheck.misses(rows(engine(bad, copies), independent))
    print(f"\n{corner}: {misses}")
    assert [m for m in misses if m.startswith(f"{corner} ")]


def test_swapped_rise_and_fall_fits_fail_the_gate(table, copies, independent):
    bad = copy.deepcopy(table)
    for entry in bad["stages"].values():
        for by_corner in entry["fits"].values():
            for by_pin in by_corner.values():
                for fit in by_pin.values():
                    fit["rise"], fit["fall"] = fit["fall"], fit["rise"]
    misses = pathcheck.misses(rows(engine(bad, copies), independent))
    print(f"\n{misses}")
    assert misses


@pytest.mark.parametrize("side", [+1, -1], ids=["over", "under"])
@pytest.mark.parametrize("kind", ["edge", "mean"])
def test_gate_edges(independent, kind, side):
    """pathcheck.misses at 99.9 % of each limit passes and at 100.1 % fails, each corner, over
    and under. An edge is pushed while the other edge takes the same time back, so the mean is
    unmoved (the shorter edge is pushed: the other then moves by less than its own limit); the
    mean is pushed by moving both edges by the same fraction (each within the edge limit)."""
    assert GATE["mean"] < GATE["edge"]
    for corner in CFG["corners"]:
        sim_ = {e: independent[(corner, e)] for e in EDGES}
        short, long_ = sorted(EDGES, key=sim_.get)
        assert sim_[short] * 1.001 < sim_[long_]
        for scale, fails in ((0.999, False), (1.001, True)):
            if kind == "edge":
                shift = side * scale * GATE["edge"] * sim_[short]
                pred = {short: sim_[short] + shift, long_: sim_[long_] - shift}
            else:
                pred = {e: sim_[e] * (1 + side * scale * GATE["mean"]) for e in EDGES}
            got = pathcheck.misses([{"corner": corner, "edge": e, "predicted": pred[e], "simulated": sim_[e]}
                                    for e in EDGES])
            assert bool(got) == fails, (corner, kind, side, scale, got)
            if fails:
                assert len(got) == 1 and (f"{corner} {short}:" in got[0] if kind == "edge"
                                          else f"{corner} mean:" in got[0]), got
