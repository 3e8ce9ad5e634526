"""Every cell of the library from source into the build folder, laid out as the kit ships a cell:
one folder per cell holding its GDS and its schematic (the LVS reference), plus the library's
one GDS file that the flow and the LEF writer read.

    python -m etchsizer cells [OUT]       # default: <build>/cells
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

from .. import cells as C
from .. import spec as S
from ..schematic import netlist
from . import stick


def library_gds(out: Path) -> Path:
    return Path(out) / f"{S.spec()['library']['name']}.gds"


def write(out: Path, cells=None) -> dict:
    """{cell name: (gds, schematic)} written under `out`, and the library GDS beside them."""
    cells = list(cells or C.all_cells())
    out = Path(out)
    written = {}
    for cell in cells:
        folder = out / cell.name
        written[cell.name] = (stick.write_gds(cell, folder / f"{cell.name}.gds"),
                              netlist.write(cell, folder / f"{cell.name}.spice"))
    stick.write_library(cells, library_gds(out))
    return written


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]).resolve() if argv else S.build_dir() / "cells"
    t0 = time.monotonic()
    for name, (gds, sch) in write(out).items():
        print(f"{name:24s} {gds}  {sch.name}")
    print(f"{library_gds(out)}  ({time.monotonic() - t0:.1f} s)")
    return 0
