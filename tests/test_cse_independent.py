"""Every figure of the clocked-storage-element bench (etchsizer.sim.cse) against the independent
plain decks of tests/independent_cse.py, for our two latches and the kit's at tt and ss: each
within cse_bench.indep_match, tightly enough that a factor of 2 either way, the figure of the other
edge, the other corner's figure, and for an energy another supply's figure (clock driver for data
driver, cell for load) would fail the same check; and the check over the whole set fails when a
single figure of a single cell at a single corner is off.
"""
from concurrent.futures import ThreadPoolExecutor

import pytest

import independent_cse as I

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import cse
from etchsizer.sim import ngspice as sim          # within(): the one tolerance rule
from etchsizer.sim.pincap import kit_style_latch
from etchsizer.views import liberty as lb

CORNERS = ("tt", "ss")
TOL = S.spec()["cse_bench"]["indep_match"]
KIND = I.figure_names()
JUST = 1e-3                                        # 0.1 % past or inside a limit


# --------------------------------------------------------------------------- the runs
@pytest.fixture(scope="module")
def latches(tmp_path_factory):
    """Our latches and the kit's, RC-extracted once: the bench and the independent decks run
    the same netlist files."""
    return I.library_latches(tmp_path_factory.mktemp("cse_indep_netlists"))


def _bench_record(lt: I.Latch):
    ours = [c for c in C.all_cells() if c.name == lt.name]
    return ours[0].latch if ours else kit_style_latch(list(lt.ports))


@pytest.fixture(scope="module")
def runs(latches, tmp_path_factory):
    """(bench, independent): {(cell, corner, figure): value} of each, every cell at every corner.
    One pool of cse.MAX_PARALLEL threads (one ngspice session each) takes the bench's runs, then
    the independent decks."""
    folder = tmp_path_factory.mktemp("cse_runs")
    ref = cse.reference(folder / "bench" / "reference")

    def bench_one(job):
        lt, corner = job
        dut = lb.Dut(lt.netlist, lt.subckt, lt.ports, "extracted")
        return cse.bench(dut, _bench_record(lt), corner, folder / "bench" / corner / lt.name, ref=ref,
                         cache=folder / "bench")

    with ThreadPoolExecutor(max_workers=cse.MAX_PARALLEL) as pool:
        pending = [pool.submit(bench_one, (lt, k)) for k in CORNERS for lt in latches]
        indep = I.independent_figures(latches, list(CORNERS), folder / "independent", pool=pool)
        bench = {}
        for job in pending:
            for r in job.result():
                bench.update(I.bench_figures(r))
    return bench, indep


@pytest.fixture(scope="module")
def bench(runs):
    return runs[0]


@pytest.fixture(scope="module")
def indep(runs):
    return runs[1]


# --------------------------------------------------------------------------- the check
def close(figure: str, got: float, ref: float) -> bool:
    t = TOL[KIND[figure]]
    return sim.within(got, ref, t["rel"], t["abs"])


def mismatches(bench: dict, indep: dict) -> list:
    """Keys missing on either side or whose independent figure is not close to the bench's."""
    return [k for k in sorted(set(bench) | set(indep))
            if k not in bench or k not in indep or not close(k[2], indep[k], bench[k])]


# --------------------------------------------------------------------------- wrong values
def _other_edge(figure: str) -> str:
    for a, b in (("rise", "fall"), ("0->1", "1->0"), ("0->0", "1->1")):
        if a in figure:
            return figure.replace(a, b)
        if b in figure:
            return figure.replace(b, a)
    raise AssertionError(f"{figure} has no other edge")


SUPPLY_SWAP = {"clock": "data", "data": "clock", "cell": "load", "load": "cell"}


def wrong_values(bench: dict, key: tuple) -> dict:
    """What a broken bench could report in place of the figure: twice or half of it, the other
    edge's figure (the held transitions 0->0 and 1->1 are each other's), the other corner's, and
    for an energy the other supply's of its pair."""
    cell, corner, figure = key
    value = bench[key]
    out = {"x2": 2 * value, "x0.5": value / 2}
    out["other edge"] = -value if figure == "clk_q_imbalance" else bench[(cell, corner, _other_edge(figure))]
    out.update({f"{k} figure": bench[(cell, k, figure)] for k in CORNERS if k != corner})
    stem, supply = figure.rsplit("_", 1)
    if KIND[figure] == "energy" and supply in SUPPLY_SWAP:
        out[f"{SUPPLY_SWAP[supply]} supply"] = bench[(cell, corner, f"{stem}_{SUPPLY_SWAP[supply]}")]
    return out


HELD = ("0->0", "1->1")
IDLE = ("data", "load")            # supplies that only leak in a held transition


def _held(figure: str) -> bool:
    return any(t in figure for t in HELD)


def _edge_swap(key: tuple, what: str) -> bool:
    return what == "other edge"


# Wrong values that truly coincide with the right one: name -> (which (key, wrong value), the
# largest spacing measured between the bench's two figures, relative to the right one or in the
# figure's unit, and why). test_close_pairs_are_close holds each to its spacing.
CLOSE_PAIRS = {
    "capacitance other edge": (
        lambda key, what: KIND[key[2]] == "capacitance" and _edge_swap(key, what), ("rel", 0.007),
        "a pin's rise and fall move the same charge (it returns to its level; the clock pin's with D "
        "held): 0.64 % apart at most (lat_n_1's D at ss)"),
    "held transition other edge": (
        lambda key, what: _edge_swap(key, what) and _held(key[2]) and not key[2].endswith(IDLE),
        ("rel", 0.013),
        "D does not move in 0->0 or 1->1: they differ by the level held only, 1.27 % at most (the kit "
        "latches' own supply at ss)"),
    "clock driver other edge": (
        lambda key, what: _edge_swap(key, what) and key[2].endswith("_clock") and not _held(key[2]),
        ("rel", 0.008),
        "the clock driver's work hardly depends on D, whose edge reaches it only through the clock "
        "pin's charge: 0->1 and 1->0 0.79 % apart at most (lat_p_1 at tt)"),
    "lat_p_1 tt hold other edge": (
        lambda key, what: _edge_swap(key, what) and key[:2] == ("es_sc_hd__lat_p_1", "tt")
        and key[2].startswith("hold_"), ("abs", 0.0015),
        "lat_p_1 at tt holds a 0 and a 1 against D's edge alike: hold rise and fall 1.29 ps apart"),
    "idle supply leakage": (
        lambda key, what: _held(key[2]) and key[2].endswith(IDLE), ("abs", TOL["energy"]["abs"]),
        "the data driver and the load only leak while D is held (0.1-8 aJ a cycle): a wrong value "
        "within the energy floor of the right one cannot be told from it"),
}


def coincides(key: tuple, what: str, bench: dict):
    """The CLOSE_PAIRS entry naming this wrong value (within its spacing), or None."""
    for name, (test, (mode, bound), _) in CLOSE_PAIRS.items():
        if test(key, what):
            value, ref = wrong_values(bench, key)[what], bench[key]
            spacing = abs(value - ref) / abs(ref) if mode == "rel" else abs(value - ref)
            if name != "idle supply leakage" or spacing <= bound:
                return name
    return None


# --------------------------------------------------------------------------- the comparisons
def test_every_bench_figure_has_an_independent_one(bench, indep, latches):
    want = {(lt.name, k, f) for lt in latches for k in CORNERS for f in KIND}
    assert set(bench) == want and set(indep) == want


@pytest.mark.parametrize("figure", sorted(KIND))
def test_figure_against_independent_deck(bench, indep, latches, figure):
    """For every cell and corner the bench's figure matches the independent deck within its
    kind's indep_match, and none of its wrong values does (but where CLOSE_PAIRS names one)."""
    for lt in latches:
        for corner in CORNERS:
            key = (lt.name, corner, figure)
            got, ref = indep[key], bench[key]
            assert close(figure, got, ref), (key, got, ref)
            for what, value in wrong_values(bench, key).items():
                if coincides(key, what, bench):
                    continue
                assert not close(figure, got, value), f"{key}: the {what} ({value}) passes against {got}"


def test_close_pairs_are_close(bench):
    """Each wrong value skipped as coinciding lies within the spacing its reason states, and each
    named pair is used."""
    used = set()
    for key, ref in bench.items():
        for what, value in wrong_values(bench, key).items():
            name = coincides(key, what, bench)
            if name is None:
                continue
            used.add(name)
            mode, bound = CLOSE_PAIRS[name][1]
            spacing = abs(value - ref) / abs(ref) if mode == "rel" else abs(value - ref)
            assert spacing <= bound, (name, key, what, ref, value)
    assert used == set(CLOSE_PAIRS)


def test_worst_agreement_per_kind(bench, indep, capsys):
    """Recorded for the spec's indep_match comment: per kind, the worst |deck - bench| as a
    fraction of its tolerance, with its relative and absolute size."""
    rows, fractions = [], {}
    for kind in I.KINDS:
        worst = (0.0, 0.0, 0.0, "")
        for key, ref in bench.items():
            if KIND[key[2]] != kind:
                continue
            d = abs(indep[key] - ref)
            t = TOL[kind]
            worst = max(worst, (d / max(t["rel"] * abs(ref), t["abs"]), d / max(abs(ref), 1e-30), d, " ".join(key)))
        fractions[kind] = worst[0]
        rows.append(f"{kind:12} {worst[0]:6.3f} of tolerance  {worst[1] * 100:7.3f} %  {worst[2]:.3g}  ({worst[3]})")
    with capsys.disabled():
        print("\nindependent decks vs the CSE bench, worst per kind:\n  " + "\n  ".join(rows))
    assert all(f <= 1 for f in fractions.values()), fractions


# --------------------------------------------------------------------------- the tolerance and the set
@pytest.mark.parametrize("kind", sorted(TOL))
def test_indep_tolerance_cases_each_side(kind):
    """max(rel, abs) of each kind: 0.1 % past the limit fails and 0.1 % inside passes, above and
    below, where rel rules and (kinds with a floor) where abs rules."""
    rel, abs_ = TOL[kind]["rel"], TOL[kind]["abs"]
    figure = next(f for f in sorted(KIND) if KIND[f] == kind)
    refs = [abs_ / rel * 4 if abs_ else 1.0] + ([abs_ / rel / 4] if abs_ else [])
    for ref in refs:
        limit = max(rel * ref, abs_)
        for sign in (1, -1):
            assert not close(figure, ref + sign * limit * (1 + JUST), ref)
            assert close(figure, ref + sign * limit * (1 - JUST), ref)


def test_the_set_matches(bench, indep):
    assert mismatches(bench, indep) == []


def _one_off(bench: dict, key: tuple, sign: int, factor: float) -> dict:
    """The bench's figures as the independent deck's, but `key` moved `factor` times its limit."""
    t = TOL[KIND[key[2]]]
    planted = dict(bench)
    planted[key] = bench[key] + sign * factor * max(t["rel"] * abs(bench[key]), t["abs"])
    return planted


@pytest.mark.parametrize("kind", I.KINDS)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_one_figure_of_one_cell_at_one_corner_off(bench, latches, kind, sign):
    """Everything else equal: one figure of lat_n_1 at ss 0.1 % past its limit is the only
    mismatch; 0.1 % inside, none."""
    cell = next(lt.name for lt in latches if lt.name.endswith("lat_n_1"))
    key = (cell, "ss", next(f for f in sorted(KIND) if KIND[f] == kind))
    assert mismatches(bench, _one_off(bench, key, sign, 1 + JUST)) == [key]
    assert mismatches(bench, _one_off(bench, key, sign, 1 - JUST)) == []


def test_one_missing_figure_is_a_mismatch(bench):
    key = sorted(bench)[0]
    assert mismatches(bench, {k: v for k, v in bench.items() if k != key}) == [key]


@pytest.mark.parametrize("corner", CORNERS)
def test_one_cell_at_one_corner_with_the_other_corners_figures(bench, latches, corner):
    """One kit cell's figures at one corner replaced by its other corner's: every figure of that
    cell and corner is a mismatch (but an idle supply's leakage, where the corners lie within the
    energy floor), and nothing else."""
    cell = next(lt.name for lt in latches if lt.name.endswith("dlxtn_1"))
    other = next(k for k in CORNERS if k != corner)
    planted = {k: (bench[(k[0], other, k[2])] if k[:2] == (cell, corner) else v) for k, v in bench.items()}
    moved = {k for k in bench if k[:2] == (cell, corner)
             and not (coincides(k, f"{other} figure", bench) and abs(planted[k] - bench[k]) <= TOL["energy"]["abs"])}
    assert set(mismatches(bench, planted)) == moved
