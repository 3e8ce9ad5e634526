"""Demonstration block: an ORFS run of a tiny structural design that uses every cell of ours.

The design (block/es_spine_block.v) instantiates our cells by name between kit flip-flops, so
synthesis keeps them. Its SDC and ORFS config are written here from spec.yaml `block`; the
flow's RC extraction rules come from the spec's corner <-> RC pairing. The run folder
(WORK_HOME) is build/block/flow: ORFS writes nothing into $FLOW_HOME.

    python -m etchsizer block [OUT] [--views DIR]    flow + sign-off: progress lines on stderr,
                                                     a summary with run times on stdout
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec as S
from ..progress import Progress
from .config import BUILD, VIEWS, Views, block_spec, default_views, flow_corner, rc_rules, write_inputs
from .errors import BlockError


# --------------------------------------------------------------------------- the flow
@dataclass
class FlowRun:
    work: Path                     # WORK_HOME
    design: str
    platform: str
    seconds: float = 0.0
    stages: dict = field(default_factory=dict)     # ORFS log stem -> seconds

    def _dir(self, kind: str) -> Path:
        return self.work / kind / self.platform / self.design / "base"

    @property
    def results(self) -> Path:
        return self._dir("results")

    @property
    def logs(self) -> Path:
        return self._dir("logs")

    def result(self, name: str) -> Path:
        return self.results / name


def flow_run(out: Path = BUILD) -> FlowRun:
    b = block_spec()
    return FlowRun(work=Path(out) / "flow", design=b["design"], platform=b["platform"])


def cores() -> int:
    """The cores this process may run on (what `nproc` prints when OMP_NUM_THREADS is unset:
    our Makefile sets that to 1 for ngspice, and GNU nproc would then print 1)."""
    return len(os.sched_getaffinity(0))


def make_command(config: Path, run: FlowRun) -> list[str]:
    flow_home = S.env_dir("FLOW_HOME")
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={run.work}", f"NUM_CORES={cores()}",
            f"OR_SEED={block_spec()['seed']}",
            # the platform's config.mk sets RCX_RULES with '=': only the command line overrides it
            f"RCX_RULES={rc_rules(flow_corner()['name'])}"]


# ORFS's own make targets, run one at a time so each stage reports as it ends
ORFS_STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


def run_flow(views: Views, out: Path = BUILD, progress: Progress | None = None) -> FlowRun:
    """A fresh ORFS run in OUT/flow, one make target per stage; raises with the log tail if make fails."""
    views.check()
    progress = progress or Progress("block")
    out = Path(out).resolve()          # make runs inside the run folder
    config, _ = write_inputs(views, out)
    run = flow_run(out)
    if run.work.exists():
        shutil.rmtree(run.work)
    run.work.mkdir(parents=True)
    log = out / "flow.log"
    log.write_text("")
    command = make_command(config, run)
    t0 = time.monotonic()
    for stage in ORFS_STAGES:
        progress.step(f"ORFS {stage}", _make, command + [stage], run, log)
    run.seconds = time.monotonic() - t0
    run.stages = stage_times(run)
    return run


def _make(command: list, run: FlowRun, log: Path) -> None:
    with open(log, "a") as f:
        proc = subprocess.run(command, cwd=run.work, stdout=f, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if proc.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-30:])
        raise BlockError(f"ORFS `make {command[-1]}` failed (exit {proc.returncode}), see {log}:\n{tail}")


def stage_times(run: FlowRun) -> dict:
    """Seconds per ORFS step, from the 'Elapsed time' line each step's log ends with."""
    times = {}
    for log in sorted(run.logs.glob("*.log")):
        m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", log.read_text())
        if m:
            h, mnt, sec = m.groups()
            times[log.stem] = int(h or 0) * 3600 + int(mnt) * 60 + float(sec)
    return times


# --------------------------------------------------------------------------- CLI
def main(argv: list[str]) -> int:
    import argparse
    import json
    from . import signoff as block_signoff
    ap = argparse.ArgumentParser(prog="python -m etchsizer block", description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=str(BUILD), help="run folder (default build/block)")
    ap.add_argument("--views", default=str(VIEWS), help="folder holding our LEF and Liberty files")
    args = ap.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    progress = Progress("block")
    # a failing tool, a missing $FLOW_HOME or view raises; the command line prints it as one line
    views = progress.step("library GDS", default_views, out, Path(args.views))
    run = run_flow(views, out, progress)
    result = block_signoff.signoff(run, views, out / "signoff", progress=progress)
    total = time.monotonic() - progress.start
    report = {"design": run.design, "work": str(run.work), "flow_seconds": round(run.seconds, 2),
              "flow_stages": run.stages, "total_seconds": round(total, 2), **result.as_dict()}
    (out / "summary.json").write_text(json.dumps(report, indent=1))
    print(block_signoff.summary(run, result, total))
    return 0 if result.passed else 1
