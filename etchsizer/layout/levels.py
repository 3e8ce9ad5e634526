"""Channel levels of the rail-anchored drawer: the height of each named level of a stick's channel.

Everything in the channel is an Item: a layer class (li1, poly, met1), a net, an entry range and a level
range. Two items of one class and different nets that share an entry must sit one above the other, a
spacing apart; each level is then the lowest its own bounds (licon.14 over the local n diffusion, a jog's
poly.4, a jumper's m1.2 to the rail) and the levels below it allow. Upper bounds (Magic's poly contact to
p diffusion, the p side's contacts, the VPWR rail) are checked after, and a miss names the rule.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..cell import Cell
from .rowcell import (EPS, Rows, StickError, met1_halves, n_bottom, pad_halves, rules, snap, snap_up, supplies,
                      template)

@dataclass
class Item:
    """Something in the channel, for the level heights: a layer class, a net, an entry range and a
    level range (-1 the n side, len(levels) the p side), with its half-height at each real end and
    its fixed edge on a side."""
    cls: str
    net: str
    c0: int
    c1: int
    lo: int
    hi: int
    half_lo: float = 0.0
    half_hi: float = 0.0
    fixed_top: float | None = None      # when hi == -1
    fixed_bottom: float | None = None   # when lo == top level
    what: str = ""


def _space(cls: str) -> float:
    ru = rules()
    return {"li1": ru["li_space"], "poly": ru["poly_space"], "met1": ru["met1_space"]}[cls]




def _level_index(cell: Cell, level: str) -> int:
    levels = cell.stick.levels
    return -1 if level == "n" else len(levels) if level == "p" else levels.index(level)


def channel_items(cell: Cell, dcs: dict) -> list:
    rows, st, ru = Rows(cell), cell.stick, rules()
    top = len(st.levels)
    pad, m1 = pad_halves(), met1_halves()
    lv = lambda name: _level_index(cell, name)
    items = []
    for (kind, c), dc in dcs.items():
        if kind == "n":
            items.append(Item("li1", dc.net, c, c, -1, -1, fixed_top=dc.li[1], what=f"{dc.net} n contact at {c}"))
        else:
            items.append(Item("li1", dc.net, c, c, top, top, fixed_bottom=dc.li[0], what=f"{dc.net} p contact at {c}"))
    for c in st.contacts:
        k, at = lv(c.level), c.pad_col
        items.append(Item("poly", c.net, at, at, k, k, pad["poly_y"], pad["poly_y"], what=f"poly pad of {c.net} at {at}"))
        items.append(Item("li1", c.net, at, at, k, k, pad["li_y"], pad["li_y"], what=f"li1 pad of {c.net} at {at}"))
    pw = ru["poly_width"] / 2
    for c in st.contacts:
        if c.pad_col != c.col:
            items.append(Item("poly", c.net, min(c.col, c.pad_col), max(c.col, c.pad_col), lv(c.level), lv(c.level),
                              pw, pw, what=f"poly stub of {c.net} from {c.col} to {c.pad_col}"))
    for j in st.jogs:
        items.append(Item("poly", j.net, min(j.n_col, j.p_col), max(j.n_col, j.p_col), lv(j.level), lv(j.level),
                          pw, pw, what=f"jog of {j.net}"))
    items += _gate_items(cell, rows, top)
    for w in st.wires:
        half = pad["li_y"] if w.layer == "li1" else m1["across"]
        for (c0, l0), (c1, l1) in zip(w.points, w.points[1:]):
            a, b = sorted((lv(l0), lv(l1)))
            items.append(Item(w.layer, w.net, min(c0, c1), max(c0, c1), a, b, half, half,
                              what=f"{w.layer} of {w.net} ({c0},{l0})-({c1},{l1})"))
    return items


def _gate_items(cell: Cell, rows: Rows, top: int) -> list:
    """The poly of each gate column: one line through the channel where both rows share the gate,
    else each part from its diffusion to its highest contact or jog."""
    st, ru, pad = cell.stick, rules(), pad_halves()
    pw = ru["poly_width"] / 2
    lv = lambda name: _level_index(cell, name)
    items = []
    for g in range(1, rows.entries, 2):
        nets = {k: rows.gate_net(k, g) for k in ("n", "p") if rows.finger(k, g)}
        if len(nets) == 2 and len(set(nets.values())) == 1:
            items.append(Item("poly", nets["n"], g, g, -1, top, what=f"gate column {g} ({nets['n']})"))
            continue
        for kind, net in nets.items():
            reach = [(lv(c.level), pad["poly_y"] if c.pad_col == g else pw)
                     for c in st.contacts if c.col == g and kind in c.part]
            reach += [(lv(j.level), pw) for j in st.jogs if (j.n_col if kind == "n" else j.p_col) == g]
            span = rows.diff_span(kind, g)
            if kind == "n":
                hi, half = max(reach) if reach else (-1, 0.0)
                items.append(Item("poly", net, g, g, -1, hi, half_hi=half, fixed_top=snap(span[1] + ru["poly_endcap"]),
                                  what=f"n gate of {net} at {g}"))
            else:
                lo, half = min(reach) if reach else (top, 0.0)
                items.append(Item("poly", net, g, g, lo, top, half_lo=half,
                                  fixed_bottom=snap(span[0] - ru["poly_endcap"]), what=f"p gate of {net} at {g}"))
    return items


def _own_bounds(cell: Cell) -> tuple:
    """Per level: lower and upper bounds from the diffusion and the rails, each with its reason."""
    rows, st, ru, tpl = Rows(cell), cell.stick, rules(), template()
    m = len(st.levels)
    lo = [[] for _ in range(m)]
    hi = [[] for _ in range(m)]
    half = ru["licon_size"] / 2
    for c in st.contacts:
        k, at = st.levels.index(c.level), c.pad_col
        under = [at] if at % 2 else [at - 1, at + 1]       # the fingers under the pad's entry
        n_tops = [rows.diff_span("n", g)[1] for g in under if rows.finger("n", g)]
        p_bottoms = [rows.diff_span("p", g)[0] for g in under if rows.finger("p", g)]
        if n_tops and ("n" in c.part or at != c.col):
            lo[k].append((max(n_tops) + ru["polylicon_diff_space"] + half,
                          f"licon.14: contact of {c.net} at entry {at} above its n diffusion"))
        if p_bottoms and ("p" in c.part or at != c.col):
            hi[k].append((min(p_bottoms) - ru["polylicon_pdiff_space"] - half,
                          f"poly contact to p diffusion: contact of {c.net} at entry {at}"))
    pw = ru["poly_width"] / 2
    runs = [(j.net, j.n_col, j.p_col, j.level, "jog") for j in st.jogs]
    runs += [(c.net, c.col, c.pad_col, c.level, "stub") for c in st.contacts if c.pad_col != c.col]
    for net, first, last, level, what in runs:
        k = st.levels.index(level)
        cols = range(min(first, last), max(first, last) + 1)
        for kind in ("n", "p"):
            spans = [rows.diff_span(kind, g) for g in cols if rows.finger(kind, g)]
            if kind == "n" and spans:
                lo[k].append((max(s[1] for s in spans) + ru["poly_diff_space"] + pw, f"poly.4: {what} of {net} over n"))
            if kind == "p" and spans:
                hi[k].append((min(s[0] for s in spans) - ru["poly_diff_space"] - pw, f"poly.4: {what} of {net} under p"))
    m1, rails = met1_halves(), tpl["rail_met1"]
    for w in st.wires:
        if w.layer != "met1":
            continue
        for c, name in w.points:
            if name in st.levels:
                k = st.levels.index(name)
                lo[k].append((rails[supplies()["ground"]][1] + ru["met1_space"] + m1["along"], f"m1.2: jumper of {w.net} to VGND"))
                hi[k].append((rails[supplies()["power"]][0] - ru["met1_space"] - m1["along"], f"m1.2: jumper of {w.net} to VPWR"))
    return lo, hi


def _conflicts(cell: Cell, items: list) -> list:
    """Pairs (a, b) of different-net items of one class sharing an entry: a must sit below b."""
    pairs = []
    for i, a in enumerate(items):
        for b in items[i + 1:]:
            if a.cls != b.cls or a.net == b.net or a.c1 < b.c0 or b.c1 < a.c0:
                continue
            if a.hi < b.lo:
                pairs.append((a, b))
            elif b.hi < a.lo:
                pairs.append((b, a))
            else:
                raise StickError(f"{cell.name}: cannot stack {a.what} and {b.what}: they share an entry and a level span")
    return pairs


def _channel_floor(cell: Cell) -> float:
    rows, ru = Rows(cell), rules()
    tops = [rows.diff_span("n", g)[1] for g in range(1, rows.entries, 2) if rows.finger("n", g)]
    return max(tops, default=n_bottom()) + ru["li_space"] + ru["li_width"] / 2


def solve_levels(cell: Cell, items: list) -> dict:
    """level -> y: each level the lowest its bounds and the levels below allow; then every upper bound
    is checked."""
    st = cell.stick
    m = len(st.levels)
    lo, hi = _own_bounds(cell)
    pairs = _conflicts(cell, items)
    used = {k for it in items for k in (it.lo, it.hi) if 0 <= k < m}
    y = [0.0] * m
    for k in range(m):
        if k not in used:
            raise StickError(f"{cell.name}: channel level '{st.levels[k]}' carries nothing")
        need = list(lo[k]) + ([(y[k - 1], "level order")] if k else [])
        for a, b in pairs:
            if b.lo == k:
                below = a.fixed_top if a.hi == -1 else y[a.hi] + a.half_hi
                need.append((below + _space(a.cls) + b.half_lo, f"{a.cls} spacing: {b.what} above {a.what}"))
        if not need:      # a level of same-net tracks only: just above the cell's n diffusion
            need.append((_channel_floor(cell), "the channel's floor"))
        y[k] = snap_up(max(v for v, _ in need))
    problems = [f"{why} (level '{st.levels[k]}' at {y[k]:.3f}, at most {v:.3f})"
                for k in range(m) for v, why in hi[k] if y[k] > v + EPS]
    for a, b in pairs:
        if b.lo == m and a.hi >= 0:
            limit = b.fixed_bottom - _space(a.cls) - a.half_hi
            if y[a.hi] > limit + EPS:
                problems.append(f"{a.cls} spacing: {a.what} under {b.what} (level '{st.levels[a.hi]}' at "
                                f"{y[a.hi]:.3f}, at most {limit:.3f})")
        if a.hi == -1 and b.lo == m and b.fixed_bottom - a.fixed_top < _space(a.cls) - EPS:
            problems.append(f"{a.cls} spacing: {a.what} and {b.what} on the same entry")
    if problems:
        raise StickError(f"{cell.name}: the channel does not fit: " + "; ".join(problems))
    return dict(zip(st.levels, y))

