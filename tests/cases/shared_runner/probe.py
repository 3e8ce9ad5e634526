"""A test module for tests/test_shared_cases.py, run by the shared-case runner on scratch copies.

It reads the logical-effort engine, so a deliberate bug there fails it, and it fails wherever
ES_PROBE_BROKEN is set: an environment both the patched and the unpatched copy share, as a missing
tool would be."""
import os

from etchsizer.le import engine as E


def test_probe_reads_the_engine():
    assert "ES_PROBE_BROKEN" not in os.environ
    assert E.best_stage_count(2 ** 5) == 3          # log4 32 = 2.5 rounds half up (The Method of Logical Effort)
