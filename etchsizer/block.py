"""Demonstration block: an ORFS run of a tiny structural design that uses every cell of ours.

The design (block/es_spine_block.v) instantiates our cells by name between kit flip-flops, so
synthesis keeps them. Its SDC and ORFS config are written here from spec.yaml `block`; the
flow's RC extraction rules come from the spec's corner <-> RC pairing. The run folder
(WORK_HOME) is build/block/flow: ORFS writes nothing into $FLOW_HOME.

    python -m etchsizer.block [OUT]      flow + sign-off, prints a summary with run times
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as S

REPO = S.REPO
SOURCE = REPO / "block"                 # Verilog, config.mk and SDC templates
VIEWS = REPO / S.spec()["views"]["dir"]      # committed LEF and Liberty
BUILD = REPO / "build" / "block"


# --------------------------------------------------------------------------- spec lookups
def block_spec() -> dict:
    return S.spec()["block"]


def flow_corner() -> dict:
    """The spec corner the flow itself is timed at (the platform's own Liberty corner)."""
    return S.corner(block_spec()["flow_corner"])


def rc_rules(corner_name: str) -> Path:
    """The kit's OpenRCX rules file paired with a corner in the spec (tt <-> nom, ss <-> max)."""
    return Path(S.kit()["rc_rules"].format(rc=S.corner(corner_name)["rc"]))


def kit_liberty(corner_name: str) -> Path:
    k = S.kit()
    return k["kit_liberty_dir"] / f"{S.corner(corner_name)['kit_liberty']}.lib"


# --------------------------------------------------------------------------- our views
@dataclass
class Views:
    """Paths of our library's views that the flow and the sign-off read."""
    lef: Path
    libs: dict                    # corner name -> Liberty path
    gds: Path

    def check(self) -> "Views":
        missing = [p for p in (self.lef, self.gds, *self.libs.values()) if not Path(p).is_file()]
        if missing:
            raise FileNotFoundError(f"block: missing views {[str(p) for p in missing]} "
                                    "(run `make lib` first)")
        return self


def our_liberty(corner_name: str, views_dir: Path = VIEWS) -> Path:
    """Our Liberty file of a corner (named as etchsizer.liberty writes it) in `views_dir`."""
    from . import liberty
    return Path(views_dir) / liberty.view_path(corner_name).name


def our_lef(views_dir: Path = VIEWS) -> Path:
    from . import lef
    return Path(views_dir) / lef.view_path().name


def default_views(out: Path = BUILD, views_dir: Path = VIEWS) -> Views:
    """LEF and Liberty from views/ (committed), the library GDS drawn from source into OUT."""
    from . import cells, layout
    lib = S.spec()["library"]["name"]
    gds = layout.write_library(cells.all_cells(), Path(out).resolve() / "inputs" / f"{lib}.gds")
    views_dir = Path(views_dir).resolve()
    return Views(lef=our_lef(views_dir),
                 libs={c: our_liberty(c, views_dir) for c in S.spec()["corners"]}, gds=gds)


# --------------------------------------------------------------------------- inputs
def _fill(template: Path, fields: dict) -> str:
    text = template.read_text()
    for key, val in fields.items():
        text = text.replace(f"@{key}@", str(val))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise KeyError(f"{template.name}: fields not filled: {sorted(set(left))}")
    return text


def derate_lines(derates) -> str:
    """SDC lines for the spec's derates: 'none' writes none; {early: x, late: y} writes both."""
    if derates in (None, "none"):
        return "# derates: none"
    return "\n".join(f"set_timing_derate -{kind} {value}" for kind, value in derates.items())


def sdc_text() -> str:
    b = block_spec()
    sdc, lim = b["sdc"], b["limits"]
    return _fill(SOURCE / "constraint.sdc.in", {
        "DESIGN": b["design"], "CLOCK": sdc["clock_port"], "PERIOD": sdc["clock_period"],
        "INPUT_DELAY": sdc["input_delay"], "OUTPUT_DELAY": sdc["output_delay"],
        "MAX_TRANSITION": lim["max_transition"], "MAX_CAPACITANCE": lim["max_capacitance"],
        "MAX_FANOUT": lim["max_fanout"], "DERATES": derate_lines(b["derates"])})


def config_text(views: Views, sdc: Path) -> str:
    b = block_spec()
    return _fill(SOURCE / "config.mk.in", {
        "DESIGN": b["design"], "PLATFORM": b["platform"],
        "VERILOG": SOURCE / f"{b['design']}.v", "SDC": sdc,
        "LEFS": views.lef, "LIBS": views.libs[flow_corner()["name"]], "GDS": views.gds,
        "CORE_UTILIZATION": b["core_utilization"], "PLACE_DENSITY": b["place_density"]})


def write_inputs(views: Views, out: Path) -> tuple[Path, Path]:
    inputs = Path(out) / "inputs"
    inputs.mkdir(parents=True, exist_ok=True)
    sdc = inputs / "constraint.sdc"
    sdc.write_text(sdc_text())
    config = inputs / "config.mk"
    config.write_text(config_text(views, sdc))
    return config, sdc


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

    @property
    def reports(self) -> Path:
        return self._dir("reports")

    @property
    def objects(self) -> Path:
        return self._dir("objects")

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
    flow_home = Path(os.environ["FLOW_HOME"])
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
            f"FLOW_HOME={flow_home}", f"WORK_HOME={run.work}", f"NUM_CORES={cores()}",
            f"OR_SEED={block_spec()['seed']}",
            # the platform's config.mk sets RCX_RULES with '=': only the command line overrides it
            f"RCX_RULES={rc_rules(flow_corner()['name'])}"]


def run_flow(views: Views, out: Path = BUILD) -> FlowRun:
    """A fresh ORFS run in OUT/flow; raises with the log tail if make fails."""
    views.check()
    out = Path(out).resolve()          # make runs inside the run folder
    config, _ = write_inputs(views, out)
    run = flow_run(out)
    if run.work.exists():
        shutil.rmtree(run.work)
    run.work.mkdir(parents=True)
    log = Path(out) / "flow.log"
    t0 = time.monotonic()
    with open(log, "w") as f:
        proc = subprocess.run(make_command(config, run), cwd=run.work, stdout=f,
                              stderr=subprocess.STDOUT)
    run.seconds = time.monotonic() - t0
    if proc.returncode != 0:
        tail = "\n".join(log.read_text().splitlines()[-30:])
        raise RuntimeError(f"ORFS flow failed (exit {proc.returncode}), see {log}:\n{tail}")
    run.stages = stage_times(run)
    return run


def stage_times(run: FlowRun) -> dict:
    """Seconds per ORFS step, from the 'Elapsed time' line each step's log ends with."""
    times = {}
    for log in sorted(run.logs.glob("*.log")):
        m = re.search(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", log.read_text())
        if m:
            h, mnt, sec = m.groups()
            times[log.stem] = int(h or 0) * 3600 + int(mnt) * 60 + float(sec)
    return times


# --------------------------------------------------------------------------- final netlist
def our_cells_used(verilog: Path) -> dict:
    """Each of our library's cells -> how many instances of it the netlist holds."""
    from . import cells
    from .block_signoff import read_verilog
    masters = [master for _, master, _ in read_verilog(verilog).instances]
    return {c.name: masters.count(c.name) for c in cells.all_cells()}


# --------------------------------------------------------------------------- CLI
def main(argv: list[str]) -> int:
    import argparse
    import json
    from . import block_signoff
    ap = argparse.ArgumentParser(prog="python -m etchsizer.block", description=__doc__.splitlines()[0])
    ap.add_argument("out", nargs="?", default=str(BUILD), help="run folder (default build/block)")
    ap.add_argument("--views", default=str(VIEWS), help="folder holding our LEF and Liberty files")
    args = ap.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    try:
        views = default_views(out, Path(args.views))
        run = run_flow(views, out)
        result = block_signoff.signoff(run, views, out / "signoff")
    except (OSError, RuntimeError, S.SpecError) as err:      # flow, Magic, netgen, STA failures
        print(f"etchsizer.block: FAIL: {err}", file=sys.stderr)
        return 1
    total = time.monotonic() - t0
    report = {"design": run.design, "work": str(run.work), "flow_seconds": round(run.seconds, 2),
              "flow_stages": run.stages, "total_seconds": round(total, 2), **result.as_dict()}
    (out / "summary.json").write_text(json.dumps(report, indent=1))
    print(block_signoff.summary(run, result, total))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
