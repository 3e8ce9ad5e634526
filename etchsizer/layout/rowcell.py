"""Rail-anchored stick drawer: a stick diagram with channel levels, wires and jogs -> GDS (gdstk).

What it draws, and from which rules:
  - diffusion grows from the rail side (n from the row's lowest legal edge up, p from its highest
    down: poly.8 end-caps and difftap.3 halves kept inside the cell), so narrow devices open the
    channel; a None diffusion entry breaks the strip, a None device entry leaves a gate column
    empty in that row;
  - the channel's named levels (bottom to top) carry poly contacts, li1 tracks and met1 jumpers; each
    level's height is the lowest the rules allow above the level under it and above the local
    diffusion (licon.14 to n diffusion, Magic's poly-contact spacing to p diffusion, li.3 to the
    diffusion contacts' li1), and every upper bound (the p side, met1 rails) is then checked;
  - gate columns may be split (n and p gates on different nets), each part poly-contacted on its
    own or joined to another split column's part by a poly jog;
  - columns are placed by a left-to-right 1-D compaction: each column as far left as every spacing
    rule to the shapes already placed allows (contactless series nodes get the gate pitch);
  - npc is drawn per cell around the poly contacts (licon.15), merged where closer than npc.2 and
    kept off the diffusion contacts (licon.4): the template's one npc band cannot serve contacts at
    several heights. Wells, implants and hvtp stay the template's bands (checked to serve).
A stick that cannot be drawn legally raises StickError naming the column, level or rule.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass

import gdstk

from .. import spec as S
from ..cell import Cell
from . import stick as K
from .stick import Drawing, StickError

EPS = 1e-9


def _r(v: float) -> float:
    return S.snap(v)


def _up(v: float) -> float:
    """Round up to the grid: a spacing rounded down would break its rule."""
    g = S.spec()["grid"]
    return _r(math.ceil(v / g - 1e-6) * g)


def _ru() -> dict:
    return S.spec()["rules"]


def _tpl() -> dict:
    return S.spec()["template"]


def _sup() -> dict:
    return S.spec()["library"]["supplies"]


def n_bottom() -> float:
    """Lowest edge of n diffusion: its gate's end-cap kept half a poly space inside the cell."""
    ru = _ru()
    return _r(max(ru["diff_edge_margin"], ru["poly_edge_margin"] + ru["poly_endcap"]))


def p_top() -> float:
    ru = _ru()
    return _r(_tpl()["row_height"] - max(ru["diff_edge_margin"], ru["poly_edge_margin"] + ru["poly_endcap"],
                                         ru["hvtp_gate_enclosure"]))


# --------------------------------------------------------------------------- the stick read as columns
@dataclass
class Rows:
    cell: Cell

    @property
    def entries(self) -> int:
        return len(self.cell.stick.n_row)

    def row(self, kind: str) -> tuple:
        return self.cell.stick.n_row if kind == "n" else self.cell.stick.p_row

    def finger(self, kind: str, g: int):
        if not 0 <= g < self.entries or g % 2 == 0:
            return None
        name = self.row(kind)[g]
        return None if name is None else self.cell.device(name)

    def diff_span(self, kind: str, g: int) -> tuple:
        w = self.finger(kind, g).w
        return (n_bottom(), _r(n_bottom() + w)) if kind == "n" else (_r(p_top() - w), p_top())

    def gate_net(self, kind: str, g: int):
        f = self.finger(kind, g)
        return None if f is None else f.g

    def neighbours(self, kind: str, c: int) -> list:
        return [g for g in (c - 1, c + 1) if self.finger(kind, g) is not None]

    def contact_span(self, kind: str, c: int):
        """y-span of diffusion under diffusion entry c inside every neighbouring finger, or None."""
        gs = self.neighbours(kind, c)
        if not gs or self.row(kind)[c] is None:
            return None
        spans = [self.diff_span(kind, g) for g in gs]
        return max(s[0] for s in spans), min(s[1] for s in spans)

    def wired(self) -> set:
        st = self.cell.stick
        return {w.net for w in st.wires} | {c.net for c in st.contacts}

    def stack_node(self, kind: str, c: int) -> bool:
        """A non-port net between two fingers of this row, drawn nowhere else and used by those two
        devices only: shared diffusion, no contact."""
        net = self.row(kind)[c]
        gs = self.neighbours(kind, c)
        if net is None or len(gs) != 2 or net in self.cell.ports or net in self.wired():
            return False
        drawn = Counter(n for row in (self.cell.stick.n_row, self.cell.stick.p_row) for n in row[0::2] if n)
        users = {d.name for d in self.cell.devices if net in (d.d, d.s, d.g)}
        return drawn[net] == 1 and users == {self.row(kind)[g] for g in gs}


def check_rail_stick(cell: Cell) -> None:
    st, rows = cell.stick, Rows(cell)
    names = set(st.levels)
    if len(names) != len(st.levels) or names & {"n", "p"}:
        raise StickError(f"{cell.name}: channel levels {st.levels} must be distinct and not 'n' or 'p'")
    for c in st.contacts:
        if c.level not in names:
            raise StickError(f"{cell.name}: contact of {c.net} at column {c.col} names unknown level '{c.level}'")
        parts = [k for k in ("n", "p") if k in c.part]
        nets = {rows.gate_net(k, c.col) for k in parts}
        if not 0 <= c.pad_col < rows.entries:
            raise StickError(f"{cell.name}: contact of {c.net} at column {c.col} sits on entry {c.pad_col}, "
                             f"outside the stick")
        if c.col % 2 == 0 or c.part not in ("n", "p", "np") or nets != {c.net}:
            raise StickError(f"{cell.name}: contact of {c.net} at column {c.col} ({c.part}) lands on gates "
                             f"{sorted(map(str, nets))}")
    for w in st.wires:
        if w.layer not in ("li1", "met1") or len(w.points) < 2:
            raise StickError(f"{cell.name}: wire of {w.net} needs two points or more on li1 or met1")
        for (c0, l0), (c1, l1) in zip(w.points, w.points[1:]):
            if c0 != c1 and l0 != l1:
                raise StickError(f"{cell.name}: wire of {w.net} runs diagonally from ({c0}, {l0}) to ({c1}, {l1})")
        for c, lvl in w.points:
            if lvl in ("n", "p") and (c % 2 or rows.row(lvl)[c] != w.net):
                raise StickError(f"{cell.name}: wire of {w.net} ends on the {lvl} diffusion at column {c}, "
                                 f"which is {rows.row(lvl)[c] if c % 2 == 0 else 'a gate'}")
            if lvl not in ("n", "p") and lvl not in names:
                raise StickError(f"{cell.name}: wire of {w.net} names unknown level '{lvl}'")
    for j in st.jogs:
        if rows.gate_net("n", j.n_col) != j.net or rows.gate_net("p", j.p_col) != j.net or j.level not in names:
            raise StickError(f"{cell.name}: jog of {j.net} from the n part of column {j.n_col} to the p part of "
                             f"column {j.p_col} at '{j.level}' meets other gates or an unknown level")


# --------------------------------------------------------------------------- diffusion contacts
@dataclass
class DiffContact:
    kind: str
    col: int
    net: str
    licons: list          # y centres
    li: tuple             # (y0, y1) of the li1 strap
    mcon: tuple | None    # (y0, y1) of an mcon a met1 jumper lands on


def _jumper_ends(cell: Cell) -> set:
    """(entry, 'n'/'p') diffusion contacts a met1 wire lands on with an mcon."""
    ends = set()
    for w in cell.stick.wires:
        if w.layer == "met1":
            for pt in _vias(w):
                if pt[1] in ("n", "p"):
                    ends.add(pt)
    return ends


def _vias(w) -> tuple:
    return w.vias if w.vias is not None else (w.points[0], w.points[-1])


def diff_contacts(cell: Cell) -> dict:
    """(kind, entry) -> DiffContact for every contacted diffusion entry."""
    rows, ru, tpl = Rows(cell), _ru(), _tpl()
    half, enc_dir, li_enc = ru["licon_size"] / 2, ru["licon_diff_enclosure_dir"], ru["li_licon_enclosure_dir"]
    rail = {"n": _sup()["ground"], "p": _sup()["power"]}
    rail_li, rail_m1 = tpl["rail_li1"], tpl["rail_met1"]
    ends = _jumper_ends(cell)
    out = {}
    for kind in ("n", "p"):
        for c in range(0, rows.entries, 2):
            span = rows.contact_span(kind, c)
            if span is None or rows.stack_node(kind, c):
                continue
            net = rows.row(kind)[c]
            lo, hi = span[0] + enc_dir, span[1] - enc_dir
            if net != rail[kind]:          # non-rail li1 kept li.3 off the rail's li1
                if kind == "n":
                    lo = max(lo, rail_li[rail["n"]][1] + ru["li_space"] + li_enc)
                else:
                    hi = min(hi, rail_li[rail["p"]][0] - ru["li_space"] - li_enc)
            centres = K._licon_stack(_r(lo), _r(hi))
            if not centres:
                raise StickError(f"{cell.name}: no room for a contact on {net} at column {c} ({kind} row, "
                                 f"diffusion {span[0]:.3f}..{span[1]:.3f})")
            li = (_r(centres[0] - half - li_enc), _r(centres[-1] + half + li_enc))
            if net == rail[kind]:
                li = (rail_li[net][0], li[1]) if kind == "n" else (li[0], rail_li[net][1])
            mcon = _diff_mcon(kind, centres, rail_m1, rail) if (c, kind) in ends else None
            if mcon:
                li = (min(li[0], mcon[0]), max(li[1], mcon[1]))
            out[(kind, c)] = DiffContact(kind, c, net, centres, li, mcon)
    return out


def _diff_mcon(kind: str, centres: list, rail_m1: dict, rail: dict) -> tuple:
    """An mcon over a diffusion contact's licons, moved clear of the met1 rail (m1.2 with its m1.5 end)."""
    ru = _ru()
    half = ru["mcon_size"] / 2
    reach = ru["met1_space"] + ru["met1_mcon_enclosure_dir"] + half
    yc = sum(centres) / len(centres)
    if kind == "n":
        yc = max(yc, rail_m1[rail["n"]][1] + reach)
    else:
        yc = min(yc, rail_m1[rail["p"]][0] - reach)
    return _r(yc - half), _r(yc + half)


# --------------------------------------------------------------------------- channel levels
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
    ru = _ru()
    return {"li1": ru["li_space"], "poly": ru["poly_space"], "met1": ru["met1_space"]}[cls]


def _pad_halves() -> dict:
    """Half sizes of a poly contact: licon, poly pad (licon.8a along x), li1 pad (li.5 along x)."""
    ru = _ru()
    h = ru["licon_size"] / 2
    return {"licon": h, "poly_x": h + ru["licon_poly_enclosure_dir"], "poly_y": h + ru["licon_poly_enclosure"],
            "li_x": h + ru["li_licon_enclosure_dir"], "li_y": h}


def _met1_halves() -> dict:
    ru = _ru()
    h = ru["mcon_size"] / 2
    return {"across": h + ru["met1_mcon_enclosure"], "along": h + ru["met1_mcon_enclosure_dir"]}


def _level_index(cell: Cell, level: str) -> int:
    levels = cell.stick.levels
    return -1 if level == "n" else len(levels) if level == "p" else levels.index(level)


def channel_items(cell: Cell, dcs: dict) -> list:
    rows, st, ru = Rows(cell), cell.stick, _ru()
    top = len(st.levels)
    pad, m1 = _pad_halves(), _met1_halves()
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
    st, ru, pad = cell.stick, _ru(), _pad_halves()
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
                items.append(Item("poly", net, g, g, -1, hi, half_hi=half, fixed_top=_r(span[1] + ru["poly_endcap"]),
                                  what=f"n gate of {net} at {g}"))
            else:
                lo, half = min(reach) if reach else (top, 0.0)
                items.append(Item("poly", net, g, g, lo, top, half_lo=half,
                                  fixed_bottom=_r(span[0] - ru["poly_endcap"]), what=f"p gate of {net} at {g}"))
    return items


def _own_bounds(cell: Cell) -> tuple:
    """Per level: lower and upper bounds from the diffusion and the rails, each with its reason."""
    rows, st, ru, tpl = Rows(cell), cell.stick, _ru(), _tpl()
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
    m1, rails = _met1_halves(), tpl["rail_met1"]
    for w in st.wires:
        if w.layer != "met1":
            continue
        for c, name in w.points:
            if name in st.levels:
                k = st.levels.index(name)
                lo[k].append((rails[_sup()["ground"]][1] + ru["met1_space"] + m1["along"], f"m1.2: jumper of {w.net} to VGND"))
                hi[k].append((rails[_sup()["power"]][0] - ru["met1_space"] - m1["along"], f"m1.2: jumper of {w.net} to VPWR"))
    return lo, hi


def _conflicts(items: list) -> list:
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
                raise StickError(f"cannot stack {a.what} and {b.what}: they share an entry and a level span")
    return pairs


def _channel_floor(cell: Cell) -> float:
    rows, ru = Rows(cell), _ru()
    tops = [rows.diff_span("n", g)[1] for g in range(1, rows.entries, 2) if rows.finger("n", g)]
    return max(tops, default=n_bottom()) + ru["li_space"] + ru["li_width"] / 2


def solve_levels(cell: Cell, items: list) -> dict:
    """level -> y: each level the lowest its bounds and the levels below allow; then every upper bound
    is checked."""
    st = cell.stick
    m = len(st.levels)
    lo, hi = _own_bounds(cell)
    pairs = _conflicts(items)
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
        y[k] = _up(max(v for v, _ in need))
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


# --------------------------------------------------------------------------- shapes anchored to entries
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
    return Shape(layer, net, c, -half, c, half, _r(y0), _r(y1), **kw)


def build_shapes(cell: Cell, dcs: dict, y: dict) -> list:
    shapes = _diffusion_shapes(cell, dcs) + _gate_shapes(cell, y) + _contact_shapes(cell, y)
    for dc in dcs.values():
        shapes += _diff_contact_shapes(dc)
    for w in cell.stick.wires:
        shapes += _wire_shapes(cell, w, dcs, y)
    return shapes


def _diffusion_shapes(cell: Cell, dcs: dict) -> list:
    rows, ru = Rows(cell), _ru()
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
    rows, st, ru, pad = Rows(cell), cell.stick, _ru(), _pad_halves()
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
        shapes.append(Shape("poly", j.net, a, -pw, b, pw, _r(y[j.level] - pw), _r(y[j.level] + pw), role="field",
                            what=f"jog of {j.net}"))
    return shapes


def _contact_shapes(cell: Cell, y: dict) -> list:
    pad, pw = _pad_halves(), _ru()["poly_width"] / 2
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
            shapes.append(Shape("poly", c.net, a, -pw, b, pw, _r(yc - pw), _r(yc + pw), role="field",
                                what=f"poly stub of {c.net} from {c.col} to {at}"))
    return shapes


def _diff_contact_shapes(dc: DiffContact) -> list:
    half = _ru()["licon_size"] / 2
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
        return dc.mcon and sum(dc.mcon) / 2 or sum(dc.li) / 2
    return y[level]


def _wire_shapes(cell: Cell, w, dcs: dict, y: dict) -> list:
    ru, m1 = _ru(), _met1_halves()
    across = ru["li_width"] / 2 if w.layer == "li1" else m1["across"]
    vias = set(_vias(w)) if w.layer == "met1" else set()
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
            shapes.append(Shape(w.layer, w.net, c0, -end((c0, l0)), c1, end((c1, l1)), _r(y0 - across),
                                _r(y0 + across), what=f"{w.layer} of {w.net} from {c0} to {c1}"))
    half = ru["mcon_size"] / 2
    for c, lvl in sorted(vias):
        if lvl not in ("n", "p"):
            shapes.append(_at("mcon", w.net, c, half, y[lvl] - half, y[lvl] + half,
                              what=f"mcon of {w.net} at ({c}, {lvl})"))
    return shapes


# --------------------------------------------------------------------------- compaction
def spacing(a: Shape, b: Shape):
    """The rule between two shapes, or None when none applies (same-net shapes may overlap)."""
    ru = _ru()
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
    ru = _ru()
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
    ru = _ru()
    node = ru["poly_width"] / 2 + ru["poly_space"] / 2     # a shared-diffusion node midway between its gates
    rows = Rows(cell)
    for c in range(2, n - 1, 2):
        if any(rows.stack_node(kind, c) for kind in ("n", "p")):
            need[c].append((c - 1, node))
            need[c + 1].append((c, node))
    x = [0.0] * n
    for c in range(n):
        x[c] = _up(max([floor[c]] + ([x[c - 1]] if c else []) + [x[j] + d for j, d in need[c]]))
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


# --------------------------------------------------------------------------- drawing
def draw(cell: Cell) -> Drawing:
    cell.validate()          # a width the grid would change is refused, not silently snapped
    K.check_stick(cell)
    check_rail_stick(cell)
    dcs = diff_contacts(cell)
    y = solve_levels(cell, channel_items(cell, dcs))
    shapes = build_shapes(cell, dcs, y)
    x = compact(cell, shapes)
    width, shift = _width(shapes, x)
    d = Drawing(cell=cell, width=width)
    K._template(d, npc_band=False)
    _check_template_bands(cell)
    for s in shapes:
        if s.drawn:
            d.add(s.layer, x[s.c0] + s.o0 + shift, s.y0, x[s.c1] + s.o1 + shift, s.y1, s.net)
    _check_spacing(d)
    _npc(d)
    _pins(d)
    return d


def _width(shapes: list, x: list) -> tuple:
    """(cell width in whole sites, shift that centres the drawing in them)."""
    site = _tpl()["site"]["width"]
    used = max(x[s.c1] + s.o1 + _margin(s) for s in shapes if s.drawn)
    width = _r(math.ceil(used / site - 1e-6) * site)
    grid = S.spec()["grid"]
    return width, _r(math.floor((width - used) / 2 / grid + 1e-6) * grid)


def _check_template_bands(cell: Cell) -> None:
    """The template's implant, well and hvtp bands serve every finger of this cell (else it would need
    shapes of its own)."""
    tpl, ru, rows = _tpl(), _ru(), Rows(cell)
    for g in range(1, rows.entries, 2):
        for kind in ("n", "p"):
            if rows.finger(kind, g) is None:
                continue
            y0, y1 = rows.diff_span(kind, g)
            if kind == "n":
                ok = (y1 + ru["implant_diff_enclosure"] <= tpl["nsdm"]["y"][1] + EPS and
                      y1 + ru["nwell_ndiff_space"] <= tpl["nwell"]["y"][0] + EPS)
            else:
                ok = (y0 - ru["implant_diff_enclosure"] >= tpl["psdm"]["y"][0] - EPS and
                      y0 - ru["nwell_pdiff_enclosure"] >= tpl["nwell"]["y"][0] - EPS and
                      y0 - ru["hvtp_gate_enclosure"] >= tpl["hvtp"]["y"][0] - EPS)
            if not ok:
                raise StickError(f"{cell.name}: the {kind} finger at column {g} ({y0:.3f}..{y1:.3f}) lies outside "
                                 f"the template's implant or well bands")


_SPACE = {"poly": "poly_space", "li1": "li_space", "met1": "met1_space", "licon": "licon_space",
          "mcon": "mcon_space", "diff": "diff_space"}


def _check_spacing(d: Drawing) -> None:
    """Same-layer shapes either merge (one net) or keep their spacing rule; a short is refused."""
    ru = _ru()
    for layer, key in _SPACE.items():
        rects = d.on(layer)
        for i, a in enumerate(rects):
            for b in rects[i + 1:]:
                gap = a.gap(b)
                merged = a.net == b.net and layer not in ("licon", "mcon")
                if gap < EPS and not merged and layer in ("poly", "li1", "met1"):
                    raise StickError(f"{d.cell.name}: {layer} of {a.net} and {b.net} touch at "
                                     f"x {max(a.x0, b.x0):.3f} y {max(a.y0, b.y0):.3f}")
                if EPS < gap < ru[key] - EPS or (gap < EPS and layer in ("licon", "mcon") and a is not b):
                    raise StickError(f"{d.cell.name}: {layer} of {a.net} and {b.net} {gap:.3f} um apart at "
                                     f"x {max(a.x0, b.x0):.3f} y {max(a.y0, b.y0):.3f} ({key} {ru[key]})")


def _npc(d: Drawing) -> None:
    """npc around every poly contact (licon.15), merged where closer than npc.2, kept licon.4 off the
    diffusion contacts."""
    ru = _ru()
    poly_licons = [r for r in d.on("licon") if _on_poly(d, r)]
    if not poly_licons:
        return
    grow = ru["npc_licon_enclosure"]
    boxes = [(r.x0 - grow, r.y0 - grow, r.x1 + grow, r.y1 + grow) for r in poly_licons]
    closed = gdstk.boolean([gdstk.rectangle(b[:2], b[2:]) for b in _merge_near(boxes, ru["npc_space"])], [], "or")
    diff_licons = [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in d.on("licon") if not _on_poly(d, r)]
    keep = gdstk.offset(closed, ru["npc_difflicon_space"] - 1e-3, join="miter")
    hit = gdstk.boolean(keep, diff_licons, "and")
    if hit:
        x0, y0 = hit[0].bounding_box()[0]
        raise StickError(f"{d.cell.name}: npc around the poly contacts comes within licon.4 "
                         f"({ru['npc_difflicon_space']} um) of a diffusion contact near x {x0:.3f} y {y0:.3f}")
    for poly in closed:
        d.polygons.append(("npc", [(_r(px), _r(py)) for px, py in poly.points]))


def _merge_near(boxes: list, space: float) -> list:
    """Boxes closer than `space` (Euclidean, corners too) replaced by their bounding box, until none are."""
    boxes = list(boxes)
    merged = True
    while merged:
        merged = False
        for i, a in enumerate(boxes):
            for j in range(i + 1, len(boxes)):
                b = boxes[j]
                dx, dy = max(b[0] - a[2], a[0] - b[2], 0.0), max(b[1] - a[3], a[1] - b[3], 0.0)
                if math.hypot(dx, dy) < space - EPS:
                    boxes[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
                    del boxes[j]
                    merged = True
                    break
            if merged:
                break
    return boxes


def _on_poly(d: Drawing, licon) -> bool:
    xc, yc = (licon.x0 + licon.x1) / 2, (licon.y0 + licon.y1) / 2
    return any(r.contains(xc, yc) for r in d.on("poly")) and not any(r.contains(xc, yc) for r in d.on("diff"))


def _pins(d: Drawing) -> None:
    """Every li1 shape of a signal net is its pin; the label sits on a routing-grid point of it, the one
    nearest the middle of the row, else at the middle of its largest shape."""
    tpl, ru = _tpl(), _ru()
    g, hw = tpl["pin_grid"], ru["li_width"] / 2
    xs = [_r(g["x0"] + k * g["dx"]) for k in range(int(d.width / g["dx"]) + 1) if g["x0"] + k * g["dx"] < d.width]
    ys = [_r(g["y0"] + k * g["dy"]) for k in range(int(tpl["row_height"] / g["dy"]) + 1)]
    mid = tpl["row_height"] / 2
    for net in (*d.cell.inputs, *d.cell.outputs):
        shapes = [r for r in d.on("li1") if r.net == net]
        if not shapes:
            raise StickError(f"{d.cell.name}: pin {net} has no li1")
        hits = [(px, py) for r in shapes for px in xs for py in ys if r.contains(px, py, hw)]
        if hits:
            label = min(hits, key=lambda p: (round(abs(p[1] - mid), 6), p[0]))
        else:
            big = max(shapes, key=lambda r: (r.x1 - r.x0) * (r.y1 - r.y0))
            label = (_r((big.x0 + big.x1) / 2), _r((big.y0 + big.y1) / 2))
        for r in shapes:
            d.add("li1_pin", r.x0, r.y0, r.x1, r.y1, net)
        d.pins[net] = shapes
        d.labels.append(("li1_label", net, *label))
