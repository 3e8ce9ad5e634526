"""Compaction of the rail-anchored drawer: every shape anchored to stick entries, then the entries
placed left to right.

A Shape's left edge is x[c0] + o0 and its right edge x[c1] + o1. Two shapes a rule binds (same-layer
spacing of different nets, licon.11 from a diffusion contact to poly, licon.14 / Magic's 0.235 um from a
poly contact to diffusion, poly.4 from a wider finger's diffusion to the next gate) and that come within
the rule in y must be that far apart in x: a lower bound on the later entry. One forward sweep places
every entry as far left as those bounds allow: the longest path through them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .. import spec as S
from ..cell import Cell
from .rowcell import (EPS, DiffContact, Rows, StickError, met1_halves, n_bottom, p_top, pad_halves, rules,
                      snap, snap_up, template, via_points)

@dataclass
class Shape:
    """A rectangle whose left edge is x[c0] + o0 and right edge x[c1] + o1 (x: entry positions)."""
    layer: str
    net: str | None
    c0: int
    o0: float
    c1: int
    o1: float
    y0: float
    y1: float
    role: str = ""          # dlicon / plicon (licon), gate / field (poly), step (diffusion facing a gate)
    col: int = -1           # the finger a diffusion piece belongs to; the gate column of a gate poly
    drawn: bool = True      # False: a constraint only (a diffusion width step)
    what: str = ""


def _at(layer, net, c, half, y0, y1, **kw) -> Shape:
    return Shape(layer, net, c, -half, c, half, snap(y0), snap(y1), **kw)


def build_shapes(cell: Cell, dcs: dict, y: dict) -> list:
    shapes = _diffusion_shapes(cell, dcs) + _gate_shapes(cell, y) + _contact_shapes(cell, y)
    for dc in dcs.values():
        shapes += _diff_contact_shapes(dc)
    for w in cell.stick.wires:
        shapes += _wire_shapes(cell, w, dcs, y)
    return shapes


def _diffusion_shapes(cell: Cell, dcs: dict) -> list:
    rows, ru = Rows(cell), rules()
    reach = ru["licon_size"] / 2 + ru["licon_diff_enclosure"]
    shapes = []
    for kind in ("n", "p"):
        island = 0
        for g in range(1, rows.entries, 2):
            if rows.finger(kind, g) is None:
                continue
            for c in (g - 1, g + 1):
                if rows.row(kind)[c] is None:
                    raise StickError(f"{cell.name}: finger at column {g} ({kind}) meets a diffusion break at {c}")
            if g < 2 or rows.finger(kind, g - 2) is None:
                island += 1
            y0, y1 = rows.diff_span(kind, g)
            o0 = -reach if (kind, g - 1) in dcs else 0.0
            o1 = reach if (kind, g + 1) in dcs else 0.0
            shapes.append(Shape("diff", f"{kind}-island-{island}", g - 1, o0, g + 1, o1, y0, y1, role=kind, col=g,
                                what=f"{kind} diffusion of column {g}"))
            shapes += _width_steps(rows, kind, g, reach, dcs)
    return shapes


def _width_steps(rows: Rows, kind: str, g: int, reach: float, dcs: dict) -> list:
    """Where this finger is wider than its neighbour across a contact, the extra diffusion around the
    contact faces the neighbour's gate: a constraint shape (poly.4)."""
    out = []
    mine = rows.diff_span(kind, g)
    for c, other in ((g - 1, g - 2), (g + 1, g + 2)):
        if (kind, c) not in dcs or rows.finger(kind, other) is None:
            continue
        theirs = rows.diff_span(kind, other)
        y0, y1 = (theirs[1], mine[1]) if kind == "n" else (mine[0], theirs[0])
        if y1 - y0 > EPS:
            out.append(_at("diff", None, c, reach, y0, y1, role="step", col=g, drawn=False,
                           what=f"{kind} diffusion of column {g} wider than column {other}"))
    return out


def _gate_shapes(cell: Cell, y: dict) -> list:
    rows, st, ru, pad = Rows(cell), cell.stick, rules(), pad_halves()
    pw, cap = ru["poly_width"] / 2, ru["poly_endcap"]
    shapes = []
    for g in range(1, rows.entries, 2):
        nets = {k: rows.gate_net(k, g) for k in ("n", "p") if rows.finger(k, g)}
        if len(nets) == 2 and len(set(nets.values())) == 1:
            shapes.append(_at("poly", nets["n"], g, pw, n_bottom() - cap, p_top() + cap, role="gate", col=g,
                              what=f"gate column {g}"))
            continue
        for kind, net in nets.items():
            span = rows.diff_span(kind, g)
            ends = [y[c.level] + (1 if kind == "n" else -1) * (pad["poly_y"] if c.pad_col == g else pw)
                    for c in st.contacts if c.col == g and kind in c.part]
            ends += [y[j.level] + (pw if kind == "n" else -pw) for j in st.jogs
                     if (j.n_col if kind == "n" else j.p_col) == g]
            if kind == "n":
                y0, y1 = span[0] - cap, max([span[1] + cap] + ends)
            else:
                y0, y1 = min([span[0] - cap] + ends), span[1] + cap
            shapes.append(_at("poly", net, g, pw, y0, y1, role="gate", col=g, what=f"{kind} gate of {net} at {g}"))
    for j in st.jogs:
        a, b = sorted((j.n_col, j.p_col))
        shapes.append(Shape("poly", j.net, a, -pw, b, pw, snap(y[j.level] - pw), snap(y[j.level] + pw), role="field",
                            what=f"jog of {j.net}"))
    return shapes


def _contact_shapes(cell: Cell, y: dict) -> list:
    pad, pw = pad_halves(), rules()["poly_width"] / 2
    shapes = []
    for c in cell.stick.contacts:
        yc, at = y[c.level], c.pad_col
        shapes += [_at("licon", c.net, at, pad["licon"], yc - pad["licon"], yc + pad["licon"], role="plicon",
                       what=f"poly contact of {c.net} at {at}"),
                   _at("poly", c.net, at, pad["poly_x"], yc - pad["poly_y"], yc + pad["poly_y"], role="field",
                       what=f"poly pad of {c.net} at {at}"),
                   _at("li1", c.net, at, pad["li_x"], yc - pad["li_y"], yc + pad["li_y"],
                       what=f"li1 pad of {c.net} at {at}")]
        if at != c.col:
            a, b = sorted((c.col, at))
            shapes.append(Shape("poly", c.net, a, -pw, b, pw, snap(yc - pw), snap(yc + pw), role="field",
                                what=f"poly stub of {c.net} from {c.col} to {at}"))
    return shapes


def _diff_contact_shapes(dc: DiffContact) -> list:
    half = rules()["licon_size"] / 2
    shapes = [_at("licon", dc.net, dc.col, half, yc - half, yc + half, role="dlicon",
                  what=f"{dc.kind} contact of {dc.net} at {dc.col}") for yc in dc.licons]
    shapes.append(_at("li1", dc.net, dc.col, half, dc.li[0], dc.li[1], what=f"li1 strap of {dc.net} at {dc.col} ({dc.kind})"))
    if dc.mcon:
        shapes.append(_at("mcon", dc.net, dc.col, half, *dc.mcon, what=f"mcon of {dc.net} at {dc.col} ({dc.kind})"))
    return shapes


def _point_y(dcs: dict, y: dict, col: int, level: str) -> float:
    if level in ("n", "p"):
        dc = dcs.get((level, col))
        if dc is None:
            raise StickError(f"a wire ends on the {level} diffusion at column {col}, which has no contact")
        return sum(dc.mcon) / 2 if dc.mcon else sum(dc.li) / 2
    return y[level]


def _wire_shapes(cell: Cell, w, dcs: dict, y: dict) -> list:
    ru, m1 = rules(), met1_halves()
    across = ru["li_width"] / 2 if w.layer == "li1" else m1["across"]
    vias = set(via_points(w)) if w.layer == "met1" else set()
    end = lambda pt: m1["along"] if pt in vias else across
    shapes = []
    for p0, p1 in zip(w.points, w.points[1:]):
        (c0, l0), (c1, l1) = sorted((p0, p1), key=lambda p: (p[0], _point_y(dcs, y, *p)))
        y0, y1 = _point_y(dcs, y, c0, l0), _point_y(dcs, y, c1, l1)
        if c0 == c1:
            lo_pt, hi_pt = ((c0, l0), (c1, l1)) if y0 <= y1 else ((c1, l1), (c0, l0))
            shapes.append(_at(w.layer, w.net, c0, across, min(y0, y1) - end(lo_pt), max(y0, y1) + end(hi_pt),
                              what=f"{w.layer} of {w.net} at column {c0}"))
        else:
            shapes.append(Shape(w.layer, w.net, c0, -end((c0, l0)), c1, end((c1, l1)), snap(y0 - across),
                                snap(y0 + across), what=f"{w.layer} of {w.net} from {c0} to {c1}"))
    half = ru["mcon_size"] / 2
    for c, lvl in sorted(vias):
        if lvl not in ("n", "p"):
            shapes.append(_at("mcon", w.net, c, half, y[lvl] - half, y[lvl] + half,
                              what=f"mcon of {w.net} at ({c}, {lvl})"))
    return shapes


# --------------------------------------------------------------------------- compaction
def spacing(a: Shape, b: Shape):
    """The rule between two shapes, or None when none applies (same-net shapes may overlap)."""
    ru = rules()
    same = {"poly": ru["poly_space"], "li1": ru["li_space"], "met1": ru["met1_space"],
            "mcon": ru["mcon_space"], "licon": ru["licon_space"], "diff": ru["diff_space"]}
    if a.layer == b.layer:
        if a.layer == "diff":
            return None if "step" in (a.role, b.role) or a.net == b.net else same["diff"]
        if a.layer in ("licon", "mcon"):
            return same[a.layer]
        return None if a.net == b.net else same[a.layer]
    pair = {a.layer: a, b.layer: b}
    if {"licon", "poly"} == set(pair) and pair["licon"].role == "dlicon":
        return ru["licon_gate_space"]
    if {"licon", "diff"} == set(pair) and pair["licon"].role == "plicon" and pair["diff"].role in ("n", "p"):
        return ru["polylicon_diff_space"] if pair["diff"].role == "n" else ru["polylicon_pdiff_space"]
    if {"poly", "diff"} == set(pair) and pair["diff"].role == "step" and pair["poly"].col != pair["diff"].col:
        return ru["poly_diff_space"]
    return None


def _y_gap(a: Shape, b: Shape) -> float:
    return max(a.y0 - b.y1, b.y0 - a.y1, 0.0)


def _margin(shape: Shape) -> float:
    """How far a shape keeps from the cell's side edges: half its layer's spacing, so any neighbour that
    does the same abuts legally. A poly contact keeps its npc (licon.15) a whole npc.2 inside: the kit's
    cells run their npc band to their side edges."""
    ru = rules()
    if shape.role == "plicon":
        return ru["npc_licon_enclosure"] + ru["npc_space"]
    return {"diff": ru["diff_edge_margin"], "poly": ru["poly_edge_margin"], "li1": ru["li_edge_margin"],
            "met1": ru["met1_edge_margin"]}.get(shape.layer, 0.0)


def compact(cell: Cell, shapes: list) -> list:
    """x of every stick entry: left to right, each as far left as the rules to everything placed allow."""
    n = Rows(cell).entries
    need = [[] for _ in range(n)]           # (earlier entry, distance) lower bounds
    floor = [0.0] * n
    for s in shapes:
        floor[s.c0] = max(floor[s.c0], _margin(s) - s.o0)
    for i, a in enumerate(shapes):
        for b in shapes[i + 1:]:
            s = spacing(a, b)
            if s is None or _y_gap(a, b) >= s - EPS:
                continue
            _order(cell, a, b, s, need)
    ru = rules()
    node = ru["poly_width"] / 2 + ru["poly_space"] / 2     # a shared-diffusion node midway between its gates
    rows = Rows(cell)
    for c in range(2, n - 1, 2):
        if any(rows.stack_node(kind, c) for kind in ("n", "p")):
            need[c].append((c - 1, node))
            need[c + 1].append((c, node))
    x = [0.0] * n
    for c in range(n):
        x[c] = snap_up(max([floor[c]] + ([x[c - 1]] if c else []) + [x[j] + d for j, d in need[c]]))
    return x


def _order(cell: Cell, a: Shape, b: Shape, s: float, need: list) -> None:
    """Record how far apart two conflicting shapes' entries must be, or fail if they cannot part."""
    for left, right in ((a, b), (b, a)):
        if left.c1 < right.c0:
            need[right.c0].append((left.c1, s + left.o1 - right.o0))
            return
    for left, right in ((a, b), (b, a)):
        if left.c1 == right.c0 and right.o0 - left.o1 >= s - EPS and left.c0 <= right.c0:
            return
    raise StickError(f"{cell.name}: {a.what} and {b.what} cannot be {s} um apart "
                     f"(entries {a.c0}..{a.c1} and {b.c0}..{b.c1})")

def placed_width(shapes: list, x: list) -> tuple:
    """(cell width in whole sites, shift that centres the drawing in them)."""
    site = template()["site"]["width"]
    used = max(x[s.c1] + s.o1 + _margin(s) for s in shapes if s.drawn)
    width = snap(math.ceil(used / site - 1e-6) * site)
    grid = S.spec()["grid"]
    return width, snap(math.floor((width - used) / 2 / grid + 1e-6) * grid)
