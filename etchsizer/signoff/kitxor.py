"""Proof that no cell of ours is a kit cell: KLayout XOR of diff, poly and met1 against every kit cell.

A cell passes when, for every kit cell, the XOR on at least one of the compared layers is
non-empty (both cells placed with their origins together, as they would abut in a row).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

from .. import spec as S

COMPARED = ("diff", "poly", "met1")


def _regions(layout: kdb.Layout, cell: kdb.Cell) -> dict:
    out = {}
    for name in COMPARED:
        lay, dt = S.layer(name)
        idx = layout.find_layer(lay, dt)
        region = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
        out[name] = region.merged()
    return out


def _kit_regions(kit_gds: Path) -> dict:
    layout = kdb.Layout()
    layout.read(str(kit_gds))
    dbu_scale = layout.dbu
    return {c.name: (_regions(layout, c), dbu_scale) for c in layout.each_cell()}


def equal_kit_cells(our_gds: Path, cell_name: str, kit_gds: Path | None = None, _cache={}) -> list:
    """Names of kit cells whose diff, poly and met1 all XOR to nothing against our cell."""
    kit_gds = Path(kit_gds or S.kit()["kit_gds"])
    if kit_gds not in _cache:
        _cache[kit_gds] = _kit_regions(kit_gds)
    ours_layout = kdb.Layout()
    ours_layout.read(str(our_gds))
    cell = ours_layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{our_gds} has no cell {cell_name}")
    ours = _regions(ours_layout, cell)
    equal = []
    for kit_name, (theirs, dbu) in _cache[kit_gds].items():
        if abs(dbu - ours_layout.dbu) > 1e-12:
            raise ValueError(f"database units differ: ours {ours_layout.dbu}, kit {dbu}")
        if all((ours[n] ^ theirs[n]).is_empty() for n in COMPARED):
            equal.append(kit_name)
    return equal


def main(argv=None) -> int:
    from .. import cells as C
    from ..layout import stick as L
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else S.build_dir() / "kitxor"
    bad = 0
    for cell in C.all_cells():
        gds = L.write_gds(cell, out / f"{cell.name}.gds")
        same = equal_kit_cells(gds, cell.name)
        print(f"{cell.name}: {'EQUAL TO ' + ', '.join(same) if same else 'differs from every kit cell'}")
        bad += bool(same)
    return 1 if bad else 0
