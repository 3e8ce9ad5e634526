"""The committed report (reports/spine.md), read back: every FO4 figure in it (ours and the kit's,
schematic and extracted, every corner) against a fresh run of the independent deck (plain text apart from the product's deck builders),
at the spec's `fo4_match` tolerance; and that tolerance is tight enough that the report could
not hide a factor of 2, a swapped edge, another corner's figure or the other netlist's figure."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from etchsizer import cells as C
from etchsizer import report
from etchsizer import spec as S
from etchsizer.schematic import netlist
from etchsizer.signoff import extract
from etchsizer.sim import ngspice as sim

from independent_deck import run_independent

TOL = S.spec()["characterisation"]["fo4_match"]
CORNERS = list(S.spec()["corners"])
VIEWS = ("schematic", "extracted")
FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "cap")


def _abs(key: str) -> float:
    return TOL["abs_cap"] if key == "cap" else TOL["abs"]


def _close(got: float, ref: float, key: str) -> bool:
    return sim.within(got, ref, TOL["rel"], _abs(key))


@pytest.fixture(scope="module")
def committed():
    return report.read_table(report.REPORT.read_text())


def _netlists(root):
    """(cell label, view) -> (netlist, subckt), every row the report must hold."""
    out = {}
    for cell in C.combinational_cells():
        kit = extract.kit_counterpart(cell)
        out[(cell.name, "schematic")] = (netlist.write(cell, root / f"{cell.name}.spice"), cell.name)
        out[(cell.name, "extracted")] = (extract.extract_cell(cell, root / "rcx").path, cell.name)
        out[(kit, "schematic")] = (S.kit()["kit_spice"], kit)
        out[(kit, "extracted")] = (extract.extract_kit_cell(kit, root / "kit").path, kit)
    return out


@pytest.fixture(scope="module")
def independent(tmp_path_factory):
    """Fresh independent-deck figures for every row, keyed as the report is."""
    root = tmp_path_factory.mktemp("report_figures")
    jobs = {(label, corner, view): (path, sub)
            for (label, view), (path, sub) in _netlists(root).items() for corner in CORNERS}

    def run(key):
        (label, corner, view), (path, sub) = key, jobs[key]
        figs = run_independent(corner, path, root / "i" / f"{label}_{view}_{corner}", subckt=sub)
        return {**figs, "cap": (figs["cap_rise"] + figs["cap_fall"]) / 2}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:     # one ngspice thread each
        return dict(zip(jobs, pool.map(run, jobs)))


def test_report_holds_every_row(committed):
    want = {(label, corner, view) for cell in C.combinational_cells()
            for label in (cell.name, extract.kit_counterpart(cell)) for corner in CORNERS for view in VIEWS}
    assert set(committed) == want


def test_every_report_figure_matches_the_independent_deck(committed, independent):
    bad = [(row, key, committed[row][key], independent[row][key]) for row in committed for key in FIGURES
           if not _close(committed[row][key], independent[row][key], key)]
    worst = max(abs(committed[r][k] - independent[r][k]) / abs(independent[r][k]) for r in committed for k in FIGURES)
    print(f"\nworst relative difference report vs independent deck: {worst:.5f}")
    assert bad == []


def _other_corners(row):
    label, corner, view = row
    return [(label, c, view) for c in CORNERS if c != corner]


SWAP = {"delay_rise": "delay_fall", "delay_fall": "delay_rise", "slew_rise": "slew_fall", "slew_fall": "slew_rise"}


def test_wrong_figures_would_be_caught(committed, independent):
    """For every row and figure: x2, x0.5, the other edge, the other netlist and, where the corners
    differ by more than the tolerance, every other corner's figure, all fail against the deck."""
    missed, uncovered = [], []
    for row, figs in committed.items():
        label, corner, view = row
        other_view = (label, corner, "schematic" if view == "extracted" else "extracted")
        for key in FIGURES:
            ref = independent[row][key]
            wrong = {"x2": 2 * figs[key], "x0.5": figs[key] / 2, "other netlist": committed[other_view][key]}
            if key in SWAP:
                wrong["other edge"] = figs[SWAP[key]]
            for other in _other_corners(row):
                wrong[f"corner {other[1]}"] = committed[other][key]
            for what, value in wrong.items():
                if _close(value, ref, key):
                    (uncovered if what.startswith("corner") else missed).append((row, key, what))
    assert missed == []
    # A corner whose figure lies within the tolerance of another's cannot be told apart: list them.
    slow_in_typical = [u for u in uncovered if u[0][1] == "tt" and u[2] == "corner ss"]
    assert slow_in_typical == [], uncovered


@pytest.mark.parametrize("key", FIGURES)
@pytest.mark.parametrize("side", [+1, -1])
def test_tolerance_edges(key, side):
    """max(rel, abs): just past (0.1 %) each side fails, just inside passes, for the rel and abs regimes."""
    for ref in (_abs(key) / TOL["rel"] * 4, _abs(key) / TOL["rel"] / 4):
        limit = max(TOL["rel"] * ref, _abs(key))
        assert _close(ref + side * limit * 0.999, ref, key)
        assert not _close(ref + side * limit * 1.001, ref, key)


def test_a_doubled_and_a_halved_report_figure_fail(committed, independent):
    """One delay doubled and another halved in the report text are both caught."""
    text = report.REPORT.read_text()
    row = (C.combinational_cells()[0].name, "tt", "extracted")
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {row[0]} |") and f"| {row[1]} | {row[2]} |" in ln)
    parts = line.split("|")
    delay_rise, delay_fall = 5, 6               # columns after the leading empty field
    parts[delay_rise] = f" {float(parts[delay_rise]) * 2:.1f} "
    parts[delay_fall] = f" {float(parts[delay_fall]) / 2:.1f} "
    bad = report.read_table(text.replace(line, "|".join(parts)))[row]
    assert not _close(bad["delay_rise"], independent[row]["delay_rise"], "delay_rise")
    assert not _close(bad["delay_fall"], independent[row]["delay_fall"], "delay_fall")
