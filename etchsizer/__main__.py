"""The command line: `python -m etchsizer STEP [ARGS]`, one step of the pipeline at a time.

Before a step runs, what it needs is checked (the kit under $PDK_ROOT, its tools on PATH,
$FLOW_HOME for the block); any miss, or any error a step reports, is printed as one line
naming the step, and the exit code is 1 (2 for a step that does not exist). Outputs go under
$ES_BUILD (the Makefile's BUILD), else build/.
"""
from __future__ import annotations

import importlib
import sys
from dataclasses import dataclass

from . import spec as S


@dataclass(frozen=True)
class Step:
    module: str                  # etchsizer.<module> with a main(argv) -> int
    what: str
    tools: tuple = ()            # programs the step runs
    kit: bool = True             # reads the process kit
    flow: bool = False           # runs OpenROAD-flow-scripts from $FLOW_HOME


STEPS = {
    "le": Step("le.characterise", "fit g and p of every stage on the chain bench, seed the inverter: "
               "data/le_fit.yaml, reports/le.md", ("magic", "ngspice")),
    "cells": Step("layout.library", "draw every cell: GDS and schematic per cell, the library GDS", kit=False),
    "geometry": Step("layout.geometry", "rewrite the committed geometry references", kit=False),
    "pictures": Step("layout.picture", "a picture of every cell as drawn: reports/cells/", kit=False),
    "kitxor": Step("signoff.kitxor", "XOR every cell against every kit cell"),
    "drc": Step("signoff.drc", "Magic and KLayout DRC of every cell in context", ("magic", "klayout")),
    "lvs": Step("signoff.lvs", "netgen LVS of every cell", ("magic", "netgen")),
    "extract": Step("signoff.extract", "RC extraction of our cells and the kit's, DC check", ("magic", "ngspice")),
    "models": Step("sim.models", "build the trimmed model library"),
    "fo4": Step("sim.fo4", "FO4 bench table of our inverters and the kit's", ("ngspice",)),
    "bench": Step("sim.cse", "clocked-storage-element bench of our latches and the kit's at every corner",
                  ("magic", "ngspice")),
    "lef": Step("views.lef", "regenerate the LEF view", ("magic",)),
    "liberty": Step("views.liberty", "characterise every cell at every corner, write the Liberty views",
                    ("magic", "ngspice")),
    "verilog": Step("views.verilog", "regenerate the Verilog view from the Liberty file"),
    "spice": Step("views.spice", "regenerate the SPICE view (the schematics)", kit=False),
    "sta": Step("views.sta", "OpenSTA reads every Liberty view, times a chain and each latch", ("sta",)),
    "block": Step("block.flow", "ORFS block using every cell, then its DRC, LVS and STA",
                  ("make", "openroad", "yosys", "magic", "netgen", "klayout"), flow=True),
    "report": Step("report", "reports/spine.md and reports/latch.md (timings to the build folder)",
                   ("magic", "netgen", "klayout", "ngspice")),
}


def usage() -> str:
    lines = ["usage: python -m etchsizer STEP [ARGS]", "", "steps:"]
    lines += [f"  {name:9s} {step.what}" for name, step in STEPS.items()]
    return "\n".join(lines)


def preflight(step: Step) -> None:
    """What the step needs, in the order a user would fix it: the kit, the tools, the flow."""
    if step.kit:
        S.kit()
    for tool in step.tools:
        S.require_tool(tool)
    if step.flow:
        S.env_dir("FLOW_HOME")


def run(name: str, argv: list) -> int:
    step = STEPS[name]
    preflight(step)
    module = importlib.import_module(f"{__package__}.{step.module}")
    return module.main(argv)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0 if argv else 2
    name, rest = argv[0], argv[1:]
    if name not in STEPS:
        print(f"etchsizer: unknown step '{name}'; steps: {', '.join(STEPS)}", file=sys.stderr)
        return 2
    try:
        return run(name, rest)
    except S.EtchError as err:
        lines = [line.strip() for line in str(err).splitlines() if line.strip()]
        print(f"etchsizer {name}: {' | '.join(lines) or type(err).__name__}", file=sys.stderr)
    except FileNotFoundError as err:       # a tool vanished mid-run, or an input file is missing
        print(f"etchsizer {name}: {err.strerror}: {err.filename}", file=sys.stderr)
    except OSError as err:
        print(f"etchsizer {name}: {err}", file=sys.stderr)
    except KeyboardInterrupt:
        print(f"etchsizer {name}: interrupted", file=sys.stderr)
        return 130
    return 1


if __name__ == "__main__":
    sys.exit(main())
