"""SPICE view: every cell's schematic (the Hdl21 netlist LVS compares against), in one file,
as the kit ships its cells' .spice. The committed file must equal the one regenerated from the
width parameters.

    python -m etchsizer spice           # regenerate views/es_sc_hd.spice
"""
from __future__ import annotations

import sys
from pathlib import Path

from .. import cells as C
from .. import spec as S
from ..schematic import netlist


def view_path() -> Path:
    views = S.spec()["views"]
    return S.REPO / views["dir"] / views["spice"]["file"].format(lib=S.spec()["library"]["name"])


def render(cells=None) -> str:
    cells = list(cells or C.all_cells())
    head = [f"* {S.spec()['library']['name']}: schematic netlists (the LVS reference), written by "
            "etchsizer.views.spice from each cell's width parameters; do not edit."]
    return "\n".join(head + [netlist.spice(c).strip() + "\n" for c in cells])


def write(path: Path | None = None, cells=None) -> Path:
    path = Path(path or view_path())
    path.write_text(render(cells))
    return path


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    print(write(Path(argv[0]) if argv else None))
    return 0
