import os

import pytest

os.environ.setdefault("OMP_NUM_THREADS", "1")


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    """One scratch folder per test session (CI runs from a clean clone)."""
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="session")
def cse_runs(tmp_path_factory):
    """(latches, bench figures, independent figures) of our latches and the kit's at the checked
    corners: run once, read by the bench's own check and by the latch report's."""
    import cse_checks
    folder = tmp_path_factory.mktemp("cse_runs")
    latches = cse_checks.latches(folder / "netlists")
    bench, indep = cse_checks.runs(latches, folder)
    return latches, bench, indep


@pytest.fixture(scope="session")
def liberty_regenerated(tmp_path_factory):
    """(corner -> regenerated Liberty text, corner -> figures) of every cell, latches included: the
    session's one characterisation of the library (the latches' constraint searches make it the
    longest fixture), shared by every test that reads regenerated figures."""
    from etchsizer.views import liberty as Lb
    folder = tmp_path_factory.mktemp("liberty")
    by_corner = Lb.characterise_all(folder=folder)
    return {k: Lb.render(k, f) for k, f in by_corner.items()}, by_corner
