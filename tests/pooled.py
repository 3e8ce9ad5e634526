"""The independent tool runs of a test module through one pool of signoff.jobs workers, each run on one
thread: a module's runs overlap instead of each test waiting for its own. A fixture builds every
input first and hands the runs to run(); each test then reads its own result with result(), which
raises there whatever its run raised.
"""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from etchsizer import spec as S
from etchsizer.signoff import drc


def workers() -> int:
    return S.spec()["signoff"]["jobs"]


def _call(task):
    fn, *args = task
    try:
        return fn(*args)
    except Exception as err:          # kept for the test that reads it
        return err


def _raise(err):
    raise err


def job(build, *args) -> tuple:
    """The job build(*args) makes, or, when making it raises, a job that raises the same: an input that
    cannot be built fails its own test, not the fixture of every test."""
    try:
        return build(*args)
    except Exception as err:
        return (_raise, err)


def _longest_first(task) -> int:
    """KLayout's deck (~5 s a run) before the rest (1-2 s): no long run is left for the end with one
    worker idle."""
    return 0 if task[0] is drc_one and task[4] == "klayout" else 1


def run(jobs: dict) -> dict:
    """{key: (function, *args)} -> {key: its result, or the exception it raised}."""
    drc.kit_cells()                   # read the kit's GDS once, before the threads
    order = sorted(jobs, key=lambda key: _longest_first(jobs[key]))
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        return dict(zip(order, pool.map(_call, [jobs[key] for key in order])))


def result(runs: dict, key):
    r = runs[key]
    if isinstance(r, Exception):
        raise r
    return r


# --------------------------------------------------------------------------- DRC
def drc_one(gds_paths: dict, workdir: Path, context: str, tool: str, label: str | None = None):
    """One tool on one context around {name: gds}: drc.check's result for that pair, on one thread."""
    (r,) = drc.check(gds_paths, workdir, contexts=(context,), tools=(tool,), label=label, jobs=1)
    return r


def drc_jobs(key: tuple, gds_paths: dict, workdir: Path, contexts=drc.CONTEXTS, tools=tuple(drc.TOOLS),
             label: str | None = None) -> dict:
    """{(*key, context, tool): job} of drc.check's runs, each tool in a folder of its own (every tool
    writes its own copy of the context)."""
    return {(*key, c, t): (drc_one, gds_paths, Path(workdir) / t, c, t, label) for c in contexts for t in tools}
