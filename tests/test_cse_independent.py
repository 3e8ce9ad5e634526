"""Every figure of the clocked-storage-element bench (etchsizer.sim.cse) against the independent
plain decks of tests/independent_cse.py, for our two latches and the kit's at tt and ss: each
within cse_bench.indep_match, tightly enough that a factor of 2 either way, the figure of the other
edge, the other corner's figure, and for an energy another supply's figure (clock driver for data
driver, cell for load) would fail the same check; and the check over the whole set fails when a
single figure of a single cell at a single corner is off.
"""
import pytest

import independent_cse as I
from cse_checks import (CLOSE_PAIRS, CORNERS, KIND, TOL, close, coincides, mismatches,
                        wrong_values)

JUST = 1e-3                                        # 0.1 % past or inside a limit


# --------------------------------------------------------------------------- the runs
@pytest.fixture(scope="module")
def latches(cse_runs):
    return cse_runs[0]


@pytest.fixture(scope="module")
def bench(cse_runs):
    return cse_runs[1]


@pytest.fixture(scope="module")
def indep(cse_runs):
    return cse_runs[2]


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
