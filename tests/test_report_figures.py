"""Every FO4 figure the spine report shows (ours and the kit's, schematic and extracted, every
corner) against the hand-written independent deck, at the tolerance whose edges test_bench pins."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from etchsizer.sim import fo4 as bench
from etchsizer import cells as C
from etchsizer.signoff import extract
from etchsizer.schematic import netlist
from etchsizer import spec as S

from independent_deck import run_independent

TOL = S.spec()["characterisation"]["indep_match"]
CORNERS = list(S.spec()["corners"])


def _views(root):
    """(label, netlist, subckt) for every row of the report."""
    rows = []
    for cell in C.all_cells():
        kit = extract.kit_counterpart(cell)
        rows += [(f"{cell.name} schematic", netlist.write(cell, root / f"{cell.name}.spice"), cell.name),
                 (f"{cell.name} extracted", extract.extract_cell(cell, root / "rcx").path, cell.name),
                 (f"{kit} schematic", S.kit()["kit_spice"], kit),
                 (f"{kit} extracted", extract.extract_kit_cell(kit, root / "kit").path, kit)]
    return rows


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    root = tmp_path_factory.mktemp("report_figures")
    jobs = {}
    for label, path, sub in _views(root):
        for corner in CORNERS:
            tag = f"{label.replace(' ', '_')}_{corner}"
            jobs[(label, corner, "bench")] = lambda p=path, s=sub, c=corner, t=tag: \
                bench.fo4(p, s, c, folder=root / "b" / t)
            jobs[(label, corner, "indep")] = lambda p=path, s=sub, c=corner, t=tag: \
                run_independent(c, p, root / "i" / t, subckt=s)
    with ThreadPoolExecutor(max_workers=S.spec()["signoff"]["jobs"] * 2) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        return {key: f.result() for key, f in futures.items()}


def test_every_report_figure_matches_the_independent_deck(pairs):
    rows = sorted({(label, corner) for label, corner, _ in pairs})
    assert len(rows) == 4 * len(C.all_cells()) * len(CORNERS)
    bad = {row: bench.mismatches(pairs[(*row, "bench")], pairs[(*row, "indep")], TOL) for row in rows}
    assert {row: m for row, m in bad.items() if m} == {}
