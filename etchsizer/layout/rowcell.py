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
    own or joined to another split column's part by a poly jog; a contact with no room in its column
    sits on another entry, joined by a poly stub along its level;
  - columns are placed by a left-to-right 1-D compaction: each column as far left as every spacing
    rule to the shapes already placed allows (contactless series nodes get the gate pitch);
  - npc is drawn per cell around the poly contacts (licon.15), merged where closer than npc.2 and
    kept off the diffusion contacts (licon.4): the template's one npc band cannot serve contacts at
    several heights. Wells, implants and hvtp stay the template's bands (checked to serve).
A stick that cannot be drawn legally raises StickError naming the column, level or rule.

This module reads the stick (its columns, diffusion contacts) and finishes the drawing (npc, pins, the
checks); `levels.py` solves the channel's heights and `compact.py` places the columns.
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


def snap(v: float) -> float:
    return S.snap(v)


def snap_up(v: float) -> float:
    """Round up to the grid: a spacing rounded down would break its rule."""
    g = S.spec()["grid"]
    return snap(math.ceil(v / g - 1e-6) * g)


def rules() -> dict:
    return S.spec()["rules"]


def template() -> dict:
    return S.spec()["template"]


def supplies() -> dict:
    return S.spec()["library"]["supplies"]


def n_bottom() -> float:
    return K.row_edges()[0]


def p_top() -> float:
    return K.row_edges()[1]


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
        return (n_bottom(), snap(n_bottom() + w)) if kind == "n" else (snap(p_top() - w), p_top())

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
            for pt in via_points(w):
                if pt[1] in ("n", "p"):
                    ends.add(pt)
    return ends


def via_points(w) -> tuple:
    return w.vias if w.vias is not None else (w.points[0], w.points[-1])


def diff_contacts(cell: Cell) -> dict:
    """(kind, entry) -> DiffContact for every contacted diffusion entry (the stack as the channel drawer
    draws it, plus an mcon where a jumper lands)."""
    rows, tpl = Rows(cell), template()
    rail = {"n": supplies()["ground"], "p": supplies()["power"]}
    ends = _jumper_ends(cell)
    out = {}
    for kind in ("n", "p"):
        for c in range(0, rows.entries, 2):
            span = rows.contact_span(kind, c)
            if span is None or rows.stack_node(kind, c):
                continue
            net = rows.row(kind)[c]
            stack = K.contact_stack(kind, net, span)
            if stack is None:
                raise StickError(f"{cell.name}: no room for a contact on {net} at column {c} ({kind} row, "
                                 f"diffusion {span[0]:.3f}..{span[1]:.3f})")
            centres, li = stack
            mcon = _diff_mcon(kind, centres, tpl["rail_met1"], rail) if (c, kind) in ends else None
            if mcon:
                li = (min(li[0], mcon[0]), max(li[1], mcon[1]))
            out[(kind, c)] = DiffContact(kind, c, net, centres, li, mcon)
    return out


def _diff_mcon(kind: str, centres: list, rail_m1: dict, rail: dict) -> tuple:
    """An mcon over a diffusion contact's licons, moved clear of the met1 rail (m1.2 with its m1.5 end)."""
    ru = rules()
    half = ru["mcon_size"] / 2
    reach = ru["met1_space"] + ru["met1_mcon_enclosure_dir"] + half
    yc = sum(centres) / len(centres)
    if kind == "n":
        yc = max(yc, rail_m1[rail["n"]][1] + reach)
    else:
        yc = min(yc, rail_m1[rail["p"]][0] - reach)
    return snap(yc - half), snap(yc + half)

def pad_halves() -> dict:
    """Half sizes of a poly contact: licon, poly pad (licon.8a along x), li1 pad (li.5 along x)."""
    ru = rules()
    h = ru["licon_size"] / 2
    return {"licon": h, "poly_x": h + ru["licon_poly_enclosure_dir"], "poly_y": h + ru["licon_poly_enclosure"],
            "li_x": h + ru["li_licon_enclosure_dir"], "li_y": h}


def met1_halves() -> dict:
    ru = rules()
    h = ru["mcon_size"] / 2
    return {"across": h + ru["met1_mcon_enclosure"], "along": h + ru["met1_mcon_enclosure_dir"]}


# --------------------------------------------------------------------------- drawing
def draw(cell: Cell) -> Drawing:
    cell.validate()          # a width the grid would change is refused, not silently snapped
    K.check_stick(cell)
    check_rail_stick(cell)
    from .compact import build_shapes, compact, placed_width
    from .levels import channel_items, solve_levels
    dcs = diff_contacts(cell)
    y = solve_levels(cell, channel_items(cell, dcs))
    shapes = build_shapes(cell, dcs, y)
    x = compact(cell, shapes)
    width, shift = placed_width(shapes, x)
    d = Drawing(cell=cell, width=width)
    K.draw_template(d, npc_band=False)
    _check_template_bands(cell)
    for s in shapes:
        if s.drawn:
            d.add(s.layer, x[s.c0] + s.o0 + shift, s.y0, x[s.c1] + s.o1 + shift, s.y1, s.net)
    _check_spacing(d)
    _npc(d)
    _pins(d)
    return d




def _check_template_bands(cell: Cell) -> None:
    """The template's implant, well and hvtp bands serve every finger of this cell (else it would need
    shapes of its own)."""
    tpl, ru, rows = template(), rules(), Rows(cell)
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
    ru = rules()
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
    ru = rules()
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
        d.polygons.append(("npc", [(snap(px), snap(py)) for px, py in poly.points]))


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
    hw, mid = rules()["li_width"] / 2, template()["row_height"] / 2
    xs, ys = K.grid_points(d)
    for net in (*d.cell.inputs, *d.cell.outputs):
        shapes = [r for r in d.on("li1") if r.net == net]
        if not shapes:
            raise StickError(f"{d.cell.name}: pin {net} has no li1")
        hits = [(px, py) for r in shapes for px in xs for py in ys if r.contains(px, py, hw)]
        if hits:
            label = min(hits, key=lambda p: (round(abs(p[1] - mid), 6), p[0]))
        else:
            big = max(shapes, key=lambda r: (r.x1 - r.x0) * (r.y1 - r.y0))
            label = (snap((big.x0 + big.x1) / 2), snap((big.y0 + big.y1) / 2))
        for r in shapes:
            d.add("li1_pin", r.x0, r.y0, r.x1, r.y1, net)
        d.pins[net] = shapes
        d.labels.append(("li1_label", net, *label))
