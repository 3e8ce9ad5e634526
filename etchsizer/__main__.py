"""The command line: `python -m etchsizer STEP [ARGS]`, one step of the pipeline at a time.

Before a step runs, its arguments are checked against the step's usage (an option it does not
take, or one argument too many, is refused: nothing is read as an output folder that was meant as
an option), then what it needs: spec.yaml (valid YAML, every checked key within its rule), the kit
named by $ES_KIT known to the spec (every step draws or names the kit's layers and devices), the
kit under $PDK_ROOT, its tools on PATH, $FLOW_HOME for the block. Any miss, or any error a step
reports, is printed as one line naming the step, and the exit code is 1 (2 for a step or an
argument that does not exist). Outputs go under $ES_BUILD (the Makefile's BUILD), else build/.
"""
from __future__ import annotations

import importlib
import re
import sys
from dataclasses import dataclass

from . import spec as S


@dataclass(frozen=True)
class Step:
    module: str                  # etchsizer.<module> with a main(argv) -> int
    what: str
    tools: tuple = ()            # programs the step runs
    kit: bool = True             # reads the process kit under $PDK_ROOT
    flow: bool = False           # runs OpenROAD-flow-scripts from $FLOW_HOME
    args: str = ""               # its arguments, as usage shows them: [NAME], [NAME ...], [--flag], [--option VALUE]


STEPS = {
    "le": Step("le.characterise", "fit g and p of every stage on the chain bench, seed the inverter: "
               "data/le_fit.yaml, reports/le.md", ("magic", "ngspice"), args="[OUT]"),
    "cells": Step("layout.library", "draw every cell: GDS and schematic per cell, the library GDS", kit=False,
                  args="[OUT]"),
    "geometry": Step("layout.geometry", "rewrite the committed geometry references", kit=False),
    "pictures": Step("layout.picture", "a picture of every cell as drawn: reports/cells/", kit=False,
                     args="[OUT]"),
    "kitxor": Step("signoff.kitxor", "XOR every cell against every kit cell", args="[OUT] [GDS ...]"),
    "drc": Step("signoff.drc", "Magic and KLayout DRC of every cell in context", ("magic", "klayout"),
                args="[OUT]"),
    "lvs": Step("signoff.lvs", "netgen LVS of every cell", ("magic", "netgen"), args="[OUT]"),
    "extract": Step("signoff.extract", "RC extraction of our cells and the kit's, DC check", ("magic", "ngspice"),
                    args="[OUT]"),
    "models": Step("sim.models", "build the trimmed model library"),
    "fo4": Step("sim.fo4", "FO4 bench table of our inverters and the kit's", ("ngspice",)),
    "bench": Step("sim.cse", "clocked-storage-element bench of our latches and the kit's at every corner",
                  ("magic", "ngspice"), args="[OUT] [--schematic]"),
    "lef": Step("views.lef", "regenerate the LEF view", ("magic",), args="[FILE]"),
    "liberty": Step("views.liberty", "characterise every cell at every corner, write the Liberty views",
                    ("magic", "ngspice"), args="[--schematic]"),
    "verilog": Step("views.verilog", "regenerate the Verilog view from the Liberty file", args="[FILE]"),
    "spice": Step("views.spice", "regenerate the SPICE view (the schematics)", kit=False, args="[FILE]"),
    "sta": Step("views.sta", "OpenSTA reads every Liberty view, times a chain and each latch", ("sta",)),
    "block": Step("block.flow", "ORFS block using every cell, then its DRC, LVS and STA",
                  ("make", "openroad", "yosys", "magic", "netgen", "klayout"), flow=True,
                  args="[OUT] [--views DIR]"),
    "report": Step("report", "reports/spine.md and reports/latch.md (timings to the build folder)",
                   ("magic", "netgen", "klayout", "ngspice")),
}


class UsageError(S.EtchError, ValueError):
    """Arguments a step does not take."""


@dataclass(frozen=True)
class Usage:
    positionals: tuple           # names, in order
    repeats: bool                # the last positional takes any number of values
    flags: frozenset             # options without a value
    options: frozenset           # options followed by a value

    @classmethod
    def of(cls, text: str) -> "Usage":
        words = [w.strip("[]") for w in re.findall(r"\[[^\]]*\]", text)]
        positionals = tuple(w.split()[0] for w in words if not w.startswith("-"))
        return cls(positionals, any(w.endswith("...") for w in words),
                   frozenset(w for w in words if w.startswith("-") and " " not in w),
                   frozenset(w.split()[0] for w in words if w.startswith("-") and " " in w))


def check_args(name: str, argv: list) -> None:
    """Refuse what the step's usage does not name: an unknown option (any word starting with '-',
    so '--help' or a typo is never taken for a folder), an option without its value, and a
    positional argument past the last the step takes."""
    usage = Usage.of(STEPS[name].args)
    shown = f"usage: python -m etchsizer {name} {STEPS[name].args}".rstrip()
    positional, words = 0, iter(argv)
    for word in words:
        if word in usage.options:
            value = next(words, None)
            if value is None or value.startswith("-"):
                raise UsageError(f"option '{word}' needs a value; {shown}")
        elif word.startswith("-") and word not in usage.flags:
            raise UsageError(f"unknown option '{word}'; {shown}")
        elif not word.startswith("-"):
            positional += 1
            if positional > len(usage.positionals) and not usage.repeats:
                raise UsageError(f"unexpected argument '{word}'; {shown}")
            if not word.strip():
                raise UsageError(f"empty argument; {shown}")


def usage() -> str:
    lines = ["usage: python -m etchsizer STEP [ARGS]", "", "steps:"]
    lines += [f"  {name:9s} {step.what}" for name, step in STEPS.items()]
    return "\n".join(lines)


def preflight(step: Step) -> None:
    """What the step needs, in the order a user would fix it: the spec, the kit (known to the spec
    for every step, installed for those that read it), the tools, the flow."""
    S.spec()
    S.kit_entry()
    if step.kit:
        S.kit()
    for tool in step.tools:
        S.require_tool(tool)
    if step.flow:
        S.env_dir("FLOW_HOME")


def run(name: str, argv: list) -> int:
    step = STEPS[name]
    check_args(name, argv)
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
    except UsageError as err:
        print(f"etchsizer {name}: {err}", file=sys.stderr)
        return 2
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
