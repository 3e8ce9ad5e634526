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
Cells of the rail-anchored drawer (the latches), shapes picked by layer, net, row and channel level (Pick):
  swap_pins        two input pins' labels and pin shapes exchanged (an asymmetric cell's inputs swapped): LVS;
  drop_licons      the picked contacts removed (the only licon of a poly or diffusion contact): LVS;
  cut_jumper       a met1 jumper cut by one m1.2 space between a diffusion contact and the rest of its net: LVS;
  set_gap          the nearest picked shape's edge facing another picked shape across open space brought to a
                   given gap (jumper to rail, split poly, channel tracks, diffusion to a poly contact or a gate,
                   npc to npc or to a diffusion contact);
  set_enclosure_of a picked outer shape's side put a given distance beyond the picked shapes it covers
                   (met1 around a jumper's mcon, npc around a poly contact).
The drawer's npc comes as polygons; these functions take its rectangles as `npc` rects.
A damaged schematic, as text:
  swap_subckt_ports two ports exchanged in a cell's `.subckt` line, every device line kept: netgen
                   pairs pins by name and passes it, the cell's LVS must fail it on the order.
"""
from __future__ import annotations

import copy
import re
from dataclasses import dataclass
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


# ------------------------------------------------------------------ rail-anchored cells (Pick)
EPS = 1e-9
_OPPOSITE = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}


@dataclass(frozen=True)
class Pick:
    """Shapes of one layer, narrowed by net, row ('n' below the row's middle, 'p' above), channel level
    (centred on that level's line) and what lies under the shape's centre ('diff', else 'poly')."""
    layer: str
    net: str | None = None
    row: str | None = None
    level: str | None = None
    on: str | None = None


def level_y(cell) -> dict:
    """Channel level -> y of its centre line, as the rail-anchored drawer solves it."""
    from ..layout import levels as V
    from ..layout import rowcell as R
    if cell.stick.anchor != "rail":
        raise DamageError(f"{cell.name} is not drawn by the rail-anchored drawer; it has no channel levels")
    return V.solve_levels(cell, V.channel_items(cell, R.diff_contacts(cell)))


def _centre(r: L.Rect) -> tuple:
    return (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2


def _under(d: L.Drawing, r: L.Rect) -> str:
    x, y = _centre(r)
    if any(g.contains(x, y) for g in d.on("diff")):
        return "diff"
    return "poly" if any(p.contains(x, y) for p in d.on("poly")) else ""


def picked(d: L.Drawing, pick: Pick) -> list:
    levels = level_y(d.cell) if pick.level is not None else {}
    if pick.level is not None and pick.level not in levels:
        raise DamageError(f"{d.cell.name} has no channel level '{pick.level}' (levels {sorted(levels)})")
    mid = S.spec()["template"]["row_height"] / 2
    out = []
    for r in d.on(pick.layer):
        _, y = _centre(r)
        if ((pick.net is None or r.net == pick.net) and
                (pick.row is None or ("n" if y < mid else "p") == pick.row) and
                (pick.level is None or abs(y - levels[pick.level]) < 1e-6) and
                (pick.on is None or _under(d, r) == pick.on)):
            out.append(r)
    if not out:
        raise DamageError(f"{d.cell.name}: no shape matches {pick}")
    return out


def editable(cell) -> L.Drawing:
    """The cell's drawing with each rectangular npc polygon turned into an `npc` rect (written alike)."""
    d = drawing(cell)
    keep = []
    for layer, points in d.polygons:
        xs, ys = sorted({p[0] for p in points}), sorted({p[1] for p in points})
        if layer == "npc" and len(points) == 4 and len(xs) == 2 and len(ys) == 2:
            d.add("npc", xs[0], ys[0], xs[1], ys[1])
        else:
            keep.append((layer, points))
    d.polygons = keep
    return d


def swap_pins(cell, a: str, b: str) -> L.Drawing:
    """Exchange the labels and pin shapes of pins `a` and `b`: the layout's ports land on each other's nets."""
    d = drawing(cell)
    missing = [p for p in (a, b) if p not in d.pins]
    if missing or a == b:
        raise DamageError(f"{cell.name}: cannot swap pins {a} and {b} (pins: {sorted(d.pins)})")
    swap = {a: b, b: a}
    d.labels = [(layer, swap.get(text, text) if layer.endswith("_label") else text, x, y)
                for layer, text, x, y in d.labels]
    for r in d.rects:
        if r.layer.endswith("_pin") and r.net in swap:
            r.net = swap[r.net]
    d.pins = {swap.get(k, k): v for k, v in d.pins.items()}
    return d


def drop_licons(cell, pick: Pick) -> L.Drawing:
    """Remove the picked contacts (licon)."""
    if pick.layer != "licon":
        raise DamageError(f"drop_licons removes licon, not {pick.layer}")
    d = drawing(cell)
    gone = picked(d, pick)
    d.rects = [r for r in d.rects if all(r is not g for g in gone)]
    return d


def cut_jumper(cell, net: str, row: str) -> L.Drawing:
    """Cut `net`'s met1 jumper between its `row` diffusion contact (the mcon there) and the rest of the
    net by one m1.2 space, right beside the rest: the contact keeps the longest piece the cut allows (for
    m1.6's area) and its mcon enclosure (m1.5), so the copy can stay DRC-clean while its node is cut off."""
    ru = S.spec()["rules"]
    d = drawing(cell)
    vias = picked(d, Pick("mcon", net=net, row=row, on="diff"))
    if len(vias) != 1:
        raise DamageError(f"{cell.name}: {net} has {len(vias)} mcons on its {row} diffusion contacts; "
                          "the cut needs one")
    (via,) = vias
    jumpers = [r for r in d.on("met1") if r.net == net and _overlaps(r, via)]
    if len(jumpers) != 1:
        raise DamageError(f"{cell.name}: {len(jumpers)} met1 shapes of {net} cover its {row} contact; a jumper is one")
    (j,) = jumpers
    rest = [r for r in d.on("met1") if r.net == net and r is not j and _overlaps(r, j)]
    keep = via.y0 - ru["met1_mcon_enclosure_dir"] if row == "p" else via.y1 + ru["met1_mcon_enclosure_dir"]
    if row == "p":
        start = max([r.y1 for r in rest if r.y1 < via.y0], default=None)
        window = None if start is None else (start, S.snap(start + ru["met1_space"]))
    else:
        end = min([r.y0 for r in rest if r.y0 > via.y1], default=None)
        window = None if end is None else (S.snap(end - ru["met1_space"]), end)
    if window is None or (row == "p" and window[1] > keep + EPS) or (row == "n" and window[0] < keep - EPS):
        raise DamageError(f"{cell.name}: no room to cut {net}'s jumper beside its {row} contact")
    d.rects.remove(j)
    d.add("met1", j.x0, j.y0, j.x1, window[0], net)
    d.add("met1", j.x0, window[1], j.x1, j.y1, net)
    return d


def _facing(a: L.Rect, b: L.Rect):
    """(gap, side of a facing b) when a and b face each other across a gap along x or y, else None."""
    ox = min(a.x1, b.x1) - max(a.x0, b.x0)
    oy = min(a.y1, b.y1) - max(a.y0, b.y0)
    if oy > EPS and b.x0 > a.x1 + EPS:
        return b.x0 - a.x1, "right"
    if oy > EPS and a.x0 > b.x1 + EPS:
        return a.x0 - b.x1, "left"
    if ox > EPS and b.y0 > a.y1 + EPS:
        return b.y0 - a.y1, "top"
    if ox > EPS and a.y0 > b.y1 + EPS:
        return a.y0 - b.y1, "bottom"
    return None


def _open(d: L.Drawing, layer: str, a: L.Rect, b: L.Rect, side: str) -> bool:
    """Whether some of the strip between a and b is free of `layer` (a real gap, not a seam inside one shape)."""
    if side in ("left", "right"):
        x0, x1 = (a.x1, b.x0) if side == "right" else (b.x1, a.x0)
        y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    else:
        y0, y1 = (a.y1, b.y0) if side == "top" else (b.y1, a.y0)
        x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    strip = gdstk.rectangle((x0, y0), (x1, y1))
    cover = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in d.on(layer)]
    return bool(gdstk.boolean(strip, cover, "not"))


def _gaps(d: L.Drawing, mover: Pick, fixed: Pick, axis: str | None) -> list:
    """(gap, mover shape, fixed shape, side of the mover) over every facing pair, nearest first."""
    axes = {None: SIDES, "x": ("left", "right"), "y": ("bottom", "top")}[axis]
    pairs = []
    for m in picked(d, mover):
        for f in picked(d, fixed):
            face = None if m is f else _facing(m, f)
            if face and face[1] in axes and _open(d, mover.layer, m, f, face[1]):
                pairs.append((round(face[0], 6), m, f, face[1]))
    return sorted(pairs, key=lambda p: (p[0], p[1].x0, p[1].y0, p[2].x0, p[2].y0))


def set_gap(cell, mover: Pick, fixed: Pick, gap: float, axis: str | None = None) -> L.Drawing:
    """Bring the edge of the `mover` shape nearest a `fixed` shape (across open space, along `axis` 'x' or
    'y' when given) to `gap` from it; the `mover` shapes sharing that edge in front of it move with it."""
    d = editable(cell)
    pairs = _gaps(d, mover, fixed, axis)
    if not pairs:
        raise DamageError(f"{cell.name}: no {mover} faces a {fixed}")
    _, m0, f0, side = pairs[0]
    edge, target = _edge(m0, side), _edge(f0, _OPPOSITE[side]) - _OUTWARD[side] * gap
    for m in picked(d, mover):
        face = _facing(m, f0)
        if face and face[1] == side and abs(_edge(m, side) - edge) < EPS:
            _set_edge(m, side, target)
    got = _gaps(d, mover, fixed, axis)[0][0]
    if abs(got - gap) > EPS:
        raise DamageError(f"{cell.name}: moving {mover} toward {fixed} left a gap of {got} um, not {gap}")
    return d


def set_enclosure_of(cell, outer: Pick, inner: Pick, side: str, value: float) -> L.Drawing:
    """Put the `side` edge of every `outer` shape covering `inner` shapes exactly `value` beyond the
    outermost of them on that side."""
    _check_side(side)
    d = editable(cell)
    inners = picked(d, inner)
    moved = 0
    for r in picked(d, outer):
        covered = [i for i in inners if _overlaps(r, i)]
        if covered:
            _set_edge(r, side, _outermost([_edge(i, side) for i in covered], side) + _OUTWARD[side] * value)
            moved += 1
    if not moved:
        raise DamageError(f"{cell.name}: no {outer} covers a {inner}")
    return d


# ------------------------------------------------------------------ schematic text
def swap_subckt_ports(text: str, name: str, a: str, b: str) -> str:
    """SPICE text with ports `a` and `b` of `.subckt name` exchanged in its header (continuation
    lines included); device lines and every other subcircuit untouched."""
    lines = text.splitlines(keepends=True)
    start = next((i for i, ln in enumerate(lines)
                  if ln.split()[:2] and ln.split()[0].lower() == ".subckt" and len(ln.split()) > 1
                  and ln.split()[1].lower() == name.lower()), None)
    if start is None:
        raise DamageError(f"no .subckt {name} in the text")
    end = start + 1
    while end < len(lines) and lines[end].lstrip()[:1] in ("+", "*"):
        end += 1
    header = "".join(lines[start:end])
    found = {p: len(re.findall(rf"(?<![\w=]){re.escape(p)}(?![\w=])", header)) for p in (a, b)}
    if a == b or any(n != 1 for n in found.values()):
        raise DamageError(f".subckt {name}: cannot swap ports {a} and {b} (found {found})")
    swapped = re.sub(rf"(?<![\w=])({re.escape(a)}|{re.escape(b)})(?![\w=])",
                     lambda m: b if m.group(1) == a else a, header)
    return "".join(lines[:start]) + swapped + "".join(lines[end:])
