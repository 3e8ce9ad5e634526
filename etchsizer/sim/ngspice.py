"""Generic ngspice batch runner: one folder per run, one thread, `.measure` results as a dict.

hdl21's h.sim cannot read ngspice 45's output, so decks are written as text and run here with
`ngspice -b`. A measure that fails, a missing measure or any ngspice error raises SimError: a
figure that silently goes missing must never look like a pass.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ..sim import models
from .. import spec as S

# ngspice reads .spiceinit from the run folder. The kit's spinit asks for hsa (nf versus W as
# the models expect) and nomodcheck; wr_* make wrdata tables one time column with a header.
SPICEINIT = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set wr_singlescale",
    "set wr_vecnames",
)

# ngspice's last resort for a DC operating point: when source stepping fails too it starts the
# transient from a pseudo-transient whose t = 0 values are not the DC solution.
OP_FAILED = re.compile(r"source stepping failed", re.I)
_MEASURE_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\S+)", re.I | re.M)
_RESULT_LINE = re.compile(r"^(\S+)\s+=\s+(\S+)", re.M)
_ERROR = re.compile(r"error|failed|timestep too small|singular matrix|aborted", re.I)
_BENIGN = re.compile(r"\s*(warning|note)\b", re.I)
_MEASURE_FAILED = re.compile(r"^\s*(Error: measure\s+\S+\s|\.meas(ure)?\s.*failed!\s*$)", re.I)


class SimError(S.EtchError, RuntimeError):
    """ngspice failed, reported an error, or a measure is missing."""


@dataclass
class Result:
    measures: dict           # measure name (lower case) -> value in SI units
    folder: Path
    seconds: float           # wall time of the ngspice process
    log: str                 # stdout then stderr

    def table(self, name: str) -> dict:
        """A wrdata file of this run as {vector name: numpy array}."""
        return read_table(self.folder / name)


def supply(corner_name: str) -> float:
    return float(S.corner(corner_name)["vdd"])


def corner_header(corner_name: str, library: tuple | None = None) -> str:
    """Model library section and temperature of a spec corner (the sections carry neither
    temperature nor supply). `library` = (path, section) overrides the trimmed library."""
    corner = S.corner(corner_name)
    path, section = library or models.library(corner_name)
    return (f"* corner {corner_name}: section {section}, {corner['temp']} C, {corner['vdd']} V\n"
            f".lib {path} {section}\n"
            f".temp {corner['temp']}\n")


def measure_names(deck: str) -> list[str]:
    return [name.lower() for name in _MEASURE_LINE.findall(deck)]


def run(deck: str, folder: Path, name: str = "deck", expect: tuple = (), optional: bool = False) -> Result:
    """Run `deck` in `folder` (made if needed) and return its measures.

    Every `.meas` of the deck and every name in `expect` must come back with a number, unless
    `optional`: then a measure that found no value is left out of the result (a search deck whose
    trial points may fail reads the absence as the failure), and every other error still raises.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck_file = folder / f"{name}.sp"
    deck_file.write_text(deck if deck.rstrip().lower().endswith(".end") else deck + "\n.end\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    proc = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    seconds = time.perf_counter() - start
    log = proc.stdout + "\n" + proc.stderr
    (folder / f"{name}.log").write_text(log)
    measures = parse_measures(proc.stdout)
    wanted = list(dict.fromkeys((measure_names(deck) if not optional else []) + [e.lower() for e in expect]))
    if optional:
        log_checked = "\n".join(line for line in log.splitlines() if not _MEASURE_FAILED.match(line))
    else:
        log_checked = log
    _check(proc.returncode, log_checked, measures, wanted, deck_file)
    return Result(measures, folder, seconds, log)


def parse_measures(stdout: str) -> dict:
    out = {}
    for name, value in _RESULT_LINE.findall(stdout):
        try:
            out[name.lower()] = float(value)
        except ValueError:
            continue                     # e.g. "tr = failed": reported by _check
    return out


def _check(returncode: int, log: str, measures: dict, wanted: list, deck_file: Path) -> None:
    # Warnings and notes ("gmin stepping failed", then a good solution) are not failures.
    problems = [line.strip() for line in log.splitlines()
                if _ERROR.search(line) and not _BENIGN.match(line)]
    missing = [m for m in wanted if m not in measures]
    if returncode != 0:
        problems.insert(0, f"ngspice exited with {returncode}")
    if missing:
        problems.append(f"measures without a value: {', '.join(missing)}")
    if problems:
        raise SimError(f"{deck_file}:\n  " + "\n  ".join(problems[:20]))


def read_table(path: Path) -> dict:
    import numpy as np
    path = Path(path)
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def within(value: float, ref: float, rel: float, abs_: float) -> bool:
    """True when value lies within max(rel*|ref|, abs_) of ref: the one tolerance rule
    ("x %, or y when larger") used for every figure compared with another."""
    return abs(value - ref) <= max(rel * abs(ref), abs_)


def num(value: float) -> str:
    """A number for a deck: enough digits that PWL times and thresholds are not rounded."""
    return f"{value:.9g}"
