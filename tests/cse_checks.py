"""The checks of the clocked-storage-element bench's figures against tests/independent_cse.py's
plain decks, shared by tests/test_cse_independent.py (the bench's own figures) and
tests/test_latch_report.py (the figures reports/latch.md prints): the runs of both sides, once
per test session, the closeness rule (cse_bench.indep_match per kind), and the wrong values a
broken bench or report could show in place of a figure, with the pairs that truly coincide.
"""
from concurrent.futures import ThreadPoolExecutor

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


# --------------------------------------------------------------------------- the runs
def latches(folder):
    """Our latches and the kit's, RC-extracted once: the bench and the independent decks run
    the same netlist files."""
    return I.library_latches(folder)


def _bench_record(lt: I.Latch):
    ours = [c for c in C.all_cells() if c.name == lt.name]
    return ours[0].latch if ours else kit_style_latch(list(lt.ports))


def runs(latches, folder):
    """(bench, independent): {(cell, corner, figure): value} of each, every cell at every corner.
    One pool of cse.MAX_PARALLEL threads (one ngspice session each) takes the bench's runs, then
    the independent decks."""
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


def idle_leakage(figure: str) -> bool:
    """An energy of a supply that only leaks in a held cycle (the data driver's or the load's in 0->0
    or 1->1): a few aJ."""
    return figure.replace(" ", "_").startswith("energy_") and _held(figure) and figure.endswith(IDLE)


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
