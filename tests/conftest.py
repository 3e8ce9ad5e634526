import os

import pytest

os.environ.setdefault("OMP_NUM_THREADS", "1")


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    """One scratch folder per test session (CI runs from a clean clone)."""
    return tmp_path_factory.mktemp("build")
