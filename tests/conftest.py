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
