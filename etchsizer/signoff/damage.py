"""Damaged copies of a cell's drawing that sign-off must catch (and near-misses it must pass).

Each function takes a cell, draws it with the stick drawer, changes one thing and returns the
changed Drawing; `write` turns it into a GDS with the cell's own name, so DRC and LVS run on it
exactly as on the real cell.
  squeeze_spacing  the closest facing pair of different nets on a layer brought to a given gap
                   (rule - grid must fail DRC, exactly the rule must pass);
  drop_contacts    every licon of one node in one row column removed (the only contact of a
                   node in inv_1): LVS must fail;
  cut_strap        a diffusion column's li1 strap cut just beyond its contacts, leaving that
                   finger's drain on its own (an inner node cut in inv_4): LVS must fail;
  cut_track        a channel track cut between its end columns (a stage's output): LVS must fail;
  cut_stack_node   a series stack's shared diffusion split at its inner node: LVS must fail.
Planted DRC errors, one rule value each (at the rule both tools pass, one grid step past the
tool that checks the rule fails):
  set_enclosure    one layer's edge brought to a given distance beyond the shapes it covers
                   (poly end-cap over diffusion, diffusion around a contact);
  set_inset        the covered shapes' edge brought to a given distance inside the layer covering
                   them (p diffusion inside the template's nwell);
  extend_to_edge   a layer's outermost edge brought to a given margin from the cell boundary
                   (diffusion against the neighbouring tap cell's tap);
  move_edge        a layer's edge put at a given coordinate (implant edge against the tap's implant);
  shift_closer     a fixed-size shape (a contact) moved to a given gap from its neighbour;
  shift_contact_to_gate  a diffusion contact column (licons and their li1) moved to a given gap from its gate;
  plant_bar        a bar of given width added at a given gap from the ground rail (met1 width and spacing).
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


def _split(d: L.Drawing, cell, net: str, across: str, at: float, window: tuple) -> None:
    """Cut `net`'s li1 (and its pin copy) crossing the line `across` = at ("x" or "y") over the
    gap `window` along the other axis, leaving two legal pieces (every li1 shape there, at least one)."""
    lo_key, hi_key = ("y0", "y1") if across == "x" else ("x0", "x1")
    cut = 0
    for layer in ("li1", "li1_pin"):
        for r in [r for r in d.on(layer) if r.net == net and
                  (r.x0 < at < r.x1 if across == "x" else r.y0 < at < r.y1)]:
            start, end = getattr(r, lo_key), getattr(r, hi_key)
            if start < window[0] - 1e-9 and end > window[1] + 1e-9:
                d.rects.remove(r)
                for a, b in ((start, window[0]), (window[1], end)):
                    piece = copy.copy(r)
                    setattr(piece, lo_key, a)
                    setattr(piece, hi_key, b)
                    d.add(layer, piece.x0, piece.y0, piece.x1, piece.y1, net)
                cut += layer == "li1"
            elif start < window[1] - 1e-9 and end > window[0] + 1e-9:
                raise DamageError(f"{cell.name}: {layer} of {net} ends inside the cut at {across}={at}")
    if not cut:
        raise DamageError(f"{cell.name}: nothing of {net} crosses {window} at {across}={at}; nothing to cut")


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
    _split(d, cell, net, "x", x, window)
    return d


def cut_track(cell, track: int = 0) -> L.Drawing:
    """A channel track's li1 (and its pin copy) cut by an li.3 gap midway between its end columns:
    the two ends of the net come apart and the copy stays DRC-clean."""
    d = drawing(cell)
    if track >= len(cell.stick.channel_tracks):
        raise DamageError(f"{cell.name} has {len(cell.stick.channel_tracks)} channel tracks; no track {track} to cut")
    net, c0, c1 = cell.stick.channel_tracks[track]
    entries = len(cell.stick.n_row)
    x = S.snap((L.column_x(2 * c0, entries) + L.column_x(2 * c1, entries)) / 2)
    y = sum(S.spec()["stick"]["channel_li_y"]) / 2
    _split(d, cell, net, "y", y, tuple(S.snap(x + side * S.spec()["rules"]["li_space"] / 2) for side in (-1, 1)))
    return d


def cut_stack_node(cell) -> L.Drawing:
    """A series stack's shared diffusion split at its inner node by a difftap.3 gap: one node becomes two."""
    d = drawing(cell)
    nodes = L.stack_nodes(cell)
    if len(nodes) != 1:
        raise DamageError(f"{cell.name} has {len(nodes)} series-stack nodes; the cut needs exactly one")
    (node,) = nodes
    kind = "n" if node in cell.stick.n_row else "p"
    row = cell.stick.n_row if kind == "n" else cell.stick.p_row
    x = L.column_x(row.index(node), len(row))
    lo, hi = (S.snap(x + side * S.spec()["rules"]["diff_space"] / 2) for side in (-1, 1))
    over = [r for r in d.on("diff") if _row_of((r.y0 + r.y1) / 2) == kind and r.x0 < x < r.x1]
    if len(over) != 2:
        raise DamageError(f"{cell.name}: {len(over)} diffusion shapes meet at {node}; a stack node joins two")
    for r in over:
        if (r.x0 + r.x1) / 2 < x:
            r.x1 = lo
        else:
            r.x0 = hi
    return d


# ------------------------------------------------------------------ planted rule errors
SIDES = ("left", "bottom", "right", "top")
_OUTWARD = {"left": -1, "bottom": -1, "right": +1, "top": +1}


def _edge(r: L.Rect, side: str) -> float:
    return {"left": r.x0, "bottom": r.y0, "right": r.x1, "top": r.y1}[side]


def _set_edge(r: L.Rect, side: str, value: float) -> None:
    setattr(r, {"left": "x0", "bottom": "y0", "right": "x1", "top": "y1"}[side], S.snap(value))
    if r.x1 - r.x0 < L.NM or r.y1 - r.y0 < L.NM:
        raise DamageError(f"moving the {side} edge of {r.layer} to {value} leaves nothing of it")


def _outermost(values, side: str) -> float:
    """The value lying furthest toward `side` (max for right/top, min for left/bottom)."""
    return (max if _OUTWARD[side] > 0 else min)(values)


def _overlaps(a: L.Rect, b: L.Rect) -> bool:
    return min(a.x1, b.x1) > max(a.x0, b.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)


def _in_row(r: L.Rect, row: str | None) -> bool:
    return row is None or _row_of((r.y0 + r.y1) / 2) == row


def _check_side(side: str) -> None:
    if side not in SIDES:
        raise DamageError(f"unknown side '{side}'; sides are {SIDES}")


def set_enclosure(cell, outer: str, inner: str, side: str, value: float, row: str | None = None) -> L.Drawing:
    """Move the `side` edge of every `outer` shape that covers `inner` shapes (of `row`) so that it
    lies exactly `value` beyond the outermost of them on that side.

    poly over diff at the bottom of the n row is the gate end-cap (poly.8); diff over licon is the
    contact enclosure (licon.5a).
    """
    _check_side(side)
    d = drawing(cell)
    inners = [r for r in d.on(inner) if _in_row(r, row)]
    moved = 0
    for r in d.on(outer):
        covered = [i for i in inners if _overlaps(r, i)]
        if not covered:
            continue
        _set_edge(r, side, _outermost([_edge(i, side) for i in covered], side) + _OUTWARD[side] * value)
        moved += 1
    if not moved:
        raise DamageError(f"{cell.name}: no {outer} covers {inner} in row {row}")
    return d


def set_inset(cell, inner: str, outer: str, side: str, value: float, row: str | None = None) -> L.Drawing:
    """Move the `side` edge of every `inner` shape (of `row`) to lie exactly `value` inside the
    outermost `outer` shape covering it: the enclosure changes while `outer` (a template layer
    that abuts its neighbours' copies) stays where the neighbours expect it.

    diff inside nwell at the bottom of the p row is difftap.8.
    """
    _check_side(side)
    d = drawing(cell)
    moved = 0
    for r in [r for r in d.on(inner) if _in_row(r, row)]:
        covers = [o for o in d.on(outer) if _overlaps(o, r)]
        if not covers:
            continue
        _set_edge(r, side, _outermost([_edge(o, side) for o in covers], side) - _OUTWARD[side] * value)
        moved += 1
    if not moved:
        raise DamageError(f"{cell.name}: no {outer} covers {inner} in row {row}")
    return d


def extend_to_edge(cell, layer: str, side: str, margin: float, row: str | None = None) -> L.Drawing:
    """Move the outermost `side` edge of `layer` (in `row`) to `margin` inside the cell boundary."""
    _check_side(side)
    d = drawing(cell)
    shapes = [r for r in d.on(layer) if _in_row(r, row)]
    if not shapes:
        raise DamageError(f"{cell.name}: no {layer} in row {row}")
    outermost = _outermost([_edge(r, side) for r in shapes], side)
    bound = {"left": 0.0, "bottom": 0.0, "right": d.width,
             "top": S.spec()["template"]["row_height"]}[side]
    for r in shapes:
        if abs(_edge(r, side) - outermost) < 1e-9:
            _set_edge(r, side, bound - _OUTWARD[side] * margin)
    return d


def move_edge(cell, layer: str, side: str, to: float) -> L.Drawing:
    """Put the `side` edge of every `layer` shape whose edge is the outermost on that side at `to`."""
    _check_side(side)
    d = drawing(cell)
    shapes = d.on(layer)
    if not shapes:
        raise DamageError(f"{cell.name}: no {layer} to move")
    outermost = _outermost([_edge(r, side) for r in shapes], side)
    for r in shapes:
        if abs(_edge(r, side) - outermost) < 1e-9:
            _set_edge(r, side, to)
    return d


def _shift(r: L.Rect, dx: float) -> None:
    r.x0, r.x1 = S.snap(r.x0 + dx), S.snap(r.x1 + dx)


def shift_closer(cell, layer: str, gap: float) -> L.Drawing:
    """Move the right shape of the closest facing pair on `layer` (any nets) left, keeping its size,
    until the pair's spacing is `gap`."""
    d = drawing(cell)
    rects = d.on(layer)
    pairs = sorted(((round(b.x0 - a.x1, 6), a.y0, a.x0, a, b) for a in rects for b in rects
                    if b.x0 > a.x1 and min(a.y1, b.y1) > max(a.y0, b.y0)), key=lambda p: p[:3])
    if not pairs:
        raise DamageError(f"{cell.name}: no two {layer} shapes face each other")
    old, _, _, a, b = pairs[0]
    if gap > old:
        raise DamageError(f"{cell.name}: {layer} gap is {old} um, cannot widen it to {gap}")
    _shift(b, gap - old)
    got = round(b.x0 - a.x1, 6)
    if abs(got - gap) > 1e-9:
        raise DamageError(f"{cell.name}: shifting {layer} gave a gap of {got} um, not {gap}")
    return d


def shift_contact_to_gate(cell, net: str, row: str, gap: float, column: int = 0) -> L.Drawing:
    """Move `net`'s contact column in `row` (its licons and the li1 strap over them) sideways
    toward the nearer gate until licon and gate are `gap` apart (licon.11)."""
    d = drawing(cell)
    stack = _column_contacts(d, cell, net, row, column)
    x0, x1 = min(r.x0 for r in stack), max(r.x1 for r in stack)
    gates = [p for p in d.on("poly") if any(_overlaps(p, g) for g in d.on("diff") if _in_row(g, row))]
    if not gates:
        raise DamageError(f"{cell.name}: no gate in the {row} row")
    gaps = ([(round(p.x0 - x1, 6), +1) for p in gates if p.x0 >= x1] +      # gate to the right
            [(round(x0 - p.x1, 6), -1) for p in gates if p.x1 <= x0])       # gate to the left
    old, direction = min(gaps)
    if gap > old:
        raise DamageError(f"{cell.name}: contact of {net} is {old} um from its gate, cannot widen to {gap}")
    dx = direction * (old - gap)
    straps = [r for layer in ("li1", "li1_pin") for r in d.on(layer)
              if r.net == net and abs(r.x0 - x0) < 1e-9 and abs(r.x1 - x1) < 1e-9
              and any(_overlaps(r, c) for c in stack)]
    for r in stack + straps:
        _shift(r, dx)
    return d


def plant_bar(cell, layer: str, width: float, gap: float) -> L.Drawing:
    """Add a `layer` bar `width` tall, `gap` above the ground rail's `layer` and `gap` inside
    both side edges of the cell (so an abutting neighbour's copy is no nearer than the rail)."""
    d = drawing(cell)
    ground = S.spec()["library"]["supplies"]["ground"]
    rails = [r for r in d.on(layer) if r.net == ground]
    if not rails:
        raise DamageError(f"{cell.name}: no {layer} ground rail to plant a bar above")
    y0 = max(r.y1 for r in rails) + gap
    d.add(layer, gap, y0, d.width - gap, y0 + width)
    return d
