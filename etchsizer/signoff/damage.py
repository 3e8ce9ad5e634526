"""Damaged copies of a cell's drawing that sign-off must catch (and near-misses it must pass).

Each function takes a cell, draws it with the stick drawer, changes one thing and returns the
changed Drawing; `write` turns it into a GDS with the cell's own name, so DRC and LVS run on it
exactly as on the real cell.
  squeeze_spacing  the closest facing pair of different nets on a layer brought to a given gap
                   (rule - grid must fail DRC, exactly the rule must pass);
  drop_contacts    every licon of one node in one row column removed (the only contact of a
                   node in inv_1): LVS must fail;
  cut_strap        a diffusion column's li1 strap cut just beyond its contacts, leaving that
                   finger's drain on its own (an inner node cut in inv_4): LVS must fail.
"""
from __future__ import annotations

import copy
from pathlib import Path

import gdstk

from ..layout import stick as L
from .. import spec as S


class DamageError(S.EtchError, ValueError):
    """The requested damage does not apply to this drawing."""


def drawing(cell) -> L.Drawing:
    return copy.deepcopy(L.draw(cell))


def write(d: L.Drawing, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(name=S.spec()["library"]["name"], unit=1e-6, precision=1e-9)
    lib.add(L.to_gdstk(d))
    lib.write_gds(str(path))
    return path


def _row_of(y: float) -> str:
    """Which part of the cell a y lies in: the n row, the channel (gate contacts), the p row."""
    y0, y1 = S.spec()["template"]["npc"]["y"]
    return "n" if y < y0 else ("p" if y > y1 else "gate")


# ------------------------------------------------------------------ spacing
def facing_pairs(d: L.Drawing, layer: str) -> list:
    """(gap, left rect, right rect) for every pair of different nets facing each other along x."""
    rects = [r for r in d.on(layer) if r.net]
    pairs = []
    for a in rects:
        for b in rects:
            if a.net != b.net and b.x0 > a.x1 and min(a.y1, b.y1) > max(a.y0, b.y0):
                pairs.append((round(b.x0 - a.x1, 6), a, b))
    return sorted(pairs, key=lambda p: (p[0], p[1].net, p[2].net, p[1].x1, p[1].y0))


def min_gap(d: L.Drawing, layer: str, net_a: str, net_b: str) -> float:
    gaps = [a.gap(b) for a in d.on(layer) for b in d.on(layer) if a.net == net_a and b.net == net_b]
    return round(min(gaps), 6)


def squeeze_spacing(cell, layer: str, gap: float) -> L.Drawing:
    """Move the facing edge of the closest pair's left net so that the pair's spacing is `gap`."""
    d = drawing(cell)
    pairs = facing_pairs(d, layer)
    if not pairs:
        raise DamageError(f"{cell.name}: no two nets face each other on {layer}")
    old, a, b = pairs[0]
    if gap > old:
        raise DamageError(f"{cell.name}: {layer} gap {a.net}-{b.net} is {old} um, cannot widen it to {gap}")
    new_x1 = S.snap(b.x0 - gap)
    for r in d.on(layer):
        if r.net == a.net and abs(r.x1 - a.x1) < 1e-9 and min(r.y1, b.y1) > max(r.y0, b.y0):
            r.x1 = new_x1
    got = min_gap(d, layer, a.net, b.net)
    if abs(got - gap) > 1e-9:
        raise DamageError(f"{cell.name}: squeezing {layer} {a.net}-{b.net} gave {got} um, not {gap}")
    return d


# ------------------------------------------------------------------ contacts
def _columns(rects) -> list:
    return sorted({round((r.x0 + r.x1) / 2, 6) for r in rects})


def _column_contacts(d: L.Drawing, cell, net: str, row: str, column: int) -> list:
    """The licon stack of `net` in its `column`-th contact column of `row` ("n" or "p")."""
    mine = [r for r in d.on("licon") if r.net == net and _row_of((r.y0 + r.y1) / 2) == row]
    if not mine:
        raise DamageError(f"{cell.name}: {net} has no contact in the {row} row")
    x = _columns(mine)[column]
    return [r for r in mine if abs((r.x0 + r.x1) / 2 - x) < 1e-9]


def drop_contacts(cell, net: str, row: str, column: int = 0) -> L.Drawing:
    """Remove every licon of `net` in diffusion/contact column number `column` of `row`."""
    d = drawing(cell)
    gone = _column_contacts(d, cell, net, row, column)
    d.rects = [r for r in d.rects if all(r is not g for g in gone)]
    return d


def cut_strap(cell, net: str, row: str = "n", column: int = -1) -> L.Drawing:
    """Cut `net`'s li1 (and its pin copy) in one diffusion column, one li.3 space beyond the row's contacts.

    The contacts keep their own li1 stub (legal size and enclosure), so the copy stays DRC-clean
    while the finger's diffusion is no longer joined to the rest of the net.
    """
    _, _, ru = L._t()
    d = drawing(cell)
    stack = _column_contacts(d, cell, net, row, column)
    x = (stack[0].x0 + stack[0].x1) / 2
    enc = ru["li_licon_enclosure_dir"]
    if row == "n":
        lo = max(r.y1 for r in stack) + enc
        window = (lo, lo + ru["li_space"])
    else:
        hi = min(r.y0 for r in stack) - enc
        window = (hi - ru["li_space"], hi)
    cut = 0
    for layer in ("li1", "li1_pin"):
        for r in [r for r in d.on(layer) if r.net == net and r.x0 < x < r.x1]:
            if r.y0 < window[0] - 1e-9 and r.y1 > window[1] + 1e-9:
                d.rects.remove(r)
                d.add(layer, r.x0, r.y0, r.x1, window[0], net)
                d.add(layer, r.x0, window[1], r.x1, r.y1, net)
                cut += layer == "li1"
            elif r.y0 < window[1] - 1e-9 and r.y1 > window[0] + 1e-9:
                raise DamageError(f"{cell.name}: {layer} of {net} ends inside the cut at x={x}")
    if not cut:
        raise DamageError(f"{cell.name}: nothing of {net} crosses y {window} at x={x}; no strap to cut")
    return d
