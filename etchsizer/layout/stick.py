"""Stick diagram -> GDS on the sky130_fd_sc_hd template (gdstk).

Geometry model, left to right: diffusion-contact columns and gate columns alternate at the
spec's column pitch. n diffusion hangs down from `ndiff_top`, p diffusion rises from
`pdiff_bottom`; between them runs the channel (npc band) that holds the poly gate contacts
and the li1 tracks joining columns. Rail nets strap straight to the li1 rails; a column whose
n and p nets are the same non-rail net straps through the channel; a track column whose net sits
on one row only drops that row's strap into the channel to the track. The inner node of a series
stack (one column, used by its two fingers only) is shared diffusion: no contact, no li1. A gate
contact pad sits in the channel of a free column (a rail column or an empty one, both gate
neighbours its own net or empty); its poly bar runs in the channel to the gate's fingers.
"""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import spec as S
from ..cell import Cell

NM = 1e-3   # one nanometre in um


def _r(v: float) -> float:
    """Snap to the manufacturing grid (every vertex we write is on it)."""
    return S.snap(v)


@dataclass
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def __post_init__(self):
        self.x0, self.y0, self.x1, self.y1 = (_r(v) for v in (self.x0, self.y0, self.x1, self.y1))
        if self.x1 - self.x0 < NM or self.y1 - self.y0 < NM:
            raise ValueError(f"empty {self.layer} rectangle {self}")

    def contains(self, x: float, y: float, margin: float = 0.0) -> bool:
        return (self.x0 + margin - 1e-9 <= x <= self.x1 - margin + 1e-9 and
                self.y0 + margin - 1e-9 <= y <= self.y1 - margin + 1e-9)

    def gap(self, other: "Rect") -> float:
        """Edge-to-edge distance (0 when touching or overlapping)."""
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0.0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0.0)
        return math.hypot(dx, dy)


class StickError(S.EtchError, ValueError):
    """The stick diagram cannot be drawn legally on this template."""


@dataclass
class Drawing:
    cell: Cell
    width: float
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)    # (layer, text, x, y)
    pins: dict = field(default_factory=dict)       # net -> Rect on li1_pin / met1_pin
    polygons: list = field(default_factory=list)  # (layer, [(x, y), ...]): merged shapes that are not rectangles

    def add(self, layer, x0, y0, x1, y1, net=None) -> Rect:
        rect = Rect(layer, x0, y0, x1, y1, net)
        self.rects.append(rect)
        return rect

    def on(self, layer: str) -> list:
        return [r for r in self.rects if r.layer == layer]


# --------------------------------------------------------------------------- template numbers
def _t():
    sp = S.spec()
    return sp["template"], sp["stick"], sp["rules"]


def column_pitch() -> float:
    """Contact column to gate column: the tightest the rules allow (licon.11 to the poly edge)."""
    _, _, ru = _t()
    return _r(ru["licon_size"] / 2 + ru["licon_gate_space"] + ru["poly_width"] / 2)


def _diff_reach() -> float:
    """From a contact column's centre to the edge of its diffusion."""
    _, _, ru = _t()
    return ru["licon_size"] / 2 + ru["licon_diff_enclosure"]


def _span(entries: int) -> float:
    """Width the diffusion of a row of `entries` stick entries needs, boundary margins included."""
    _, _, ru = _t()
    return (entries - 1) * column_pitch() + 2 * (_diff_reach() + ru["diff_edge_margin"])


def row_width(entries: int) -> float:
    tpl, _, _ = _t()
    site = tpl["site"]["width"]
    return _r(math.ceil(_span(entries) / site - 1e-9) * site)


def column_x(index: int, entries: int) -> float:
    """x of entry `index` of a stick row of `entries` (even: contact column, odd: gate column).

    The columns sit centred in the whole number of sites the row needs."""
    _, _, ru = _t()
    slack = row_width(entries) - _span(entries)
    first = ru["diff_edge_margin"] + _diff_reach() + S.snap(slack / 2)
    return _r(first + index * column_pitch())


def row_edges() -> tuple:
    """(lowest n diffusion edge, highest p diffusion edge): the gates' end-caps half a poly space inside
    the row, diffusion half a difftap.3 inside, hvtp around the p gates."""
    tpl, _, ru = _t()
    n_bottom = max(ru["diff_edge_margin"], ru["poly_edge_margin"] + ru["poly_endcap"])
    p_top = tpl["row_height"] - max(ru["diff_edge_margin"], ru["poly_edge_margin"] + ru["poly_endcap"],
                                    ru["hvtp_gate_enclosure"])
    return _r(n_bottom), _r(p_top)


def finger_limits() -> dict:
    """Largest finger width per row kind that keeps the gate's end-caps inside the row."""
    _, st, _ = _t()
    n_bottom, p_top = row_edges()
    return {"n": _r(st["ndiff_top"] - n_bottom), "p": _r(p_top - st["pdiff_bottom"])}


def diff_span(kind: str, w: float) -> tuple:
    _, st, _ = _t()
    if kind == "n":
        return _r(st["ndiff_top"] - w), st["ndiff_top"]
    return st["pdiff_bottom"], _r(st["pdiff_bottom"] + w)


def _x(cell: Cell, index: int) -> float:
    return column_x(index, len(cell.stick.n_row))


def cell_width(cell: Cell) -> float:
    """The cell's width: the channel drawer's from its entries, the rail drawer's as it compacts."""
    if cell.stick.anchor == "rail":
        return draw(cell).width
    return row_width(len(cell.stick.n_row))


def stack_nodes(cell: Cell) -> set:
    """Inner nodes of series stacks: a non-port net drawn in one diffusion column between two fingers
    and used by nothing but those two devices. Their shared diffusion joins them: no contact, no li1."""
    st = cell.stick
    drawn = Counter(net for row in (st.n_row, st.p_row) for net in row[0::2] if net is not None)
    wired = {net for net, *_ in st.channel_tracks} | set(st.gate_contacts)
    nodes = set()
    for row in (st.n_row, st.p_row):
        for i in range(2, len(row) - 1, 2):
            net, left, right = row[i], row[i - 1], row[i + 1]
            if net is None or left is None or right is None or drawn[net] != 1:
                continue
            if net in cell.ports or net in wired:
                continue
            users = {dev.name for dev in cell.devices if net in (dev.d, dev.s, dev.g)}
            if users == {left, right} and len(users) == 2:
                nodes.add(net)
    return nodes


# --------------------------------------------------------------------------- checks on the stick
def check_stick(cell: Cell) -> None:
    st = cell.stick
    if len(st.n_row) != len(st.p_row) or len(st.n_row) % 2 == 0:
        raise StickError(f"{cell.name}: stick rows must have equal, odd length (net, dev, net, ...)")
    limits = finger_limits()
    for row, kind in ((st.n_row, "n"), (st.p_row, "p")):
        for i in range(1, len(row), 2):
            if row[i] is None:
                continue
            dev = cell.device(row[i])
            if dev.kind != kind:
                raise StickError(f"{cell.name}: device {dev.name} ({dev.kind}) sits in the {kind} row")
            if dev.w > limits[kind] + 1e-9:
                raise StickError(f"{cell.name}: device {dev.name} finger width {dev.w} um exceeds the "
                                 f"{limits[kind]} um a {kind} row holds; use more fingers")
            terminals = {row[i - 1], row[i + 1]}
            if terminals != {dev.d, dev.s}:
                raise StickError(f"{cell.name}: finger of {dev.name} at column {i} joins {sorted(map(str, terminals))}, "
                                 f"but the device connects {dev.d} and {dev.s}")
    for dev in cell.devices:
        fingers = sum(1 for row in (st.n_row, st.p_row) for e in row[1::2] if e == dev.name)
        if fingers != dev.nf:
            raise StickError(f"{cell.name}: device {dev.name} has nf={dev.nf} but the stick draws {fingers} fingers")


# --------------------------------------------------------------------------- drawing
def draw(cell: Cell) -> Drawing:
    if cell.stick.anchor == "rail":
        from . import rowcell
        return rowcell.draw(cell)
    cell.validate()          # a width the grid would change is refused, not silently snapped
    check_stick(cell)
    d = Drawing(cell=cell, width=cell_width(cell))
    draw_template(d)
    _rows(d)
    _track_drops(d)
    _gates(d)
    _channel_tracks(d)
    _pins(d)
    _check_li_spacing(d)
    return d


def draw_template(d: Drawing, npc_band: bool = True) -> None:
    """Boundary, wells, implants, rails and body pins; the channel's npc band unless the drawer
    draws its own npc around each poly contact."""
    tpl, _, ru = _t()
    sup = S.spec()["library"]["supplies"]
    w, h = d.width, tpl["row_height"]
    d.add("boundary", 0, 0, w, h)
    d.add("areaid_sc", 0, 0, w, h)
    ov = tpl["nwell"]["x_overhang"]
    d.add("nwell", -ov, tpl["nwell"]["y"][0], w + ov, tpl["nwell"]["y"][1])
    d.add("nsdm", 0, tpl["nsdm"]["y"][0], w, tpl["nsdm"]["y"][1])
    d.add("psdm", 0, tpl["psdm"]["y"][0], w, tpl["psdm"]["y"][1])
    if d.cell.pfet == "pfet":      # hvt pfets are the default device
        d.add("hvtp", 0, tpl["hvtp"]["y"][0], w, tpl["hvtp"]["y"][1])
    if npc_band:
        d.add("npc", 0, tpl["npc"]["y"][0], w, tpl["npc"]["y"][1])
    for rail in (sup["ground"], sup["power"]):
        y0, y1 = tpl["rail_met1"][rail]
        d.add("met1", 0, y0, w, y1, rail)
        d.pins[rail] = d.add("met1_pin", 0, y0, w, y1, rail)
        ly0, ly1 = tpl["rail_li1"][rail]
        d.add("li1", 0, ly0, w, ly1, rail)
        yc = (ly0 + ly1) / 2
        half = ru["mcon_size"] / 2
        x = tpl["pin_grid"]["x0"]
        while x + half + ru["li_edge_margin"] <= w + 1e-9:
            d.add("mcon", x - half, yc - half, x + half, yc + half, rail)
            x += tpl["rail_mcon_pitch"]
        d.labels.append(("met1_label", rail, _r(w / 2), _r((y0 + y1) / 2)))
    # Body terminals: a pin square under each label, without which Magic makes no port of them.
    # VPB sits on the nwell over the VPWR rail, VNB on the substrate under the VGND rail.
    x = tpl["pin_grid"]["x0"]
    half = tpl["well_pin_half"]
    for kind, net, y in (("nwell", sup["nwell"], tpl["row_height"]), ("pwell", sup["pwell"], 0.0)):
        d.add(f"{kind}_pin", x - half, y - half, x + half, y + half, net)
        d.labels.append((f"{kind}_label", net, x, y))


def _row_rail(kind: str) -> str:
    sup = S.spec()["library"]["supplies"]
    return sup["ground"] if kind == "n" else sup["power"]


def _column_span(cell: Cell, row: tuple, kind: str, col: int):
    """y-span of diffusion under diffusion column `col` (entry 2*col), or None if undrawn."""
    spans = []
    for gi in (2 * col - 1, 2 * col + 1):
        if 0 <= gi < len(row) and row[gi] is not None:
            spans.append(diff_span(kind, cell.device(row[gi]).w))
    if not spans or row[2 * col] is None:
        return None
    return max(s[0] for s in spans), min(s[1] for s in spans)   # inside every neighbour


def _licon_stack(y0: float, y1: float) -> list:
    """Centres of as many licons as fit in [y0, y1] (licon edges included), centred."""
    _, _, ru = _t()
    size, pitch = ru["licon_size"], ru["licon_size"] + ru["licon_space"]
    if y1 - y0 < size - 1e-9:
        return []
    count = int((y1 - y0 - size) / pitch + 1e-9) + 1
    first = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [_r(first + k * pitch) for k in range(count)]


def contact_stack(kind: str, net: str, span: tuple):
    """(licon centres, li1 strap (y0, y1)) of a diffusion contact on `net` over diffusion `span` of a
    `kind` row, or None when no licon fits: licon.5c inside the diffusion, a non-rail strap li.3 off the
    rail's li1, a rail net's strap run into its rail."""
    tpl, _, ru = _t()
    half, li_enc, rail_li = ru["licon_size"] / 2, ru["li_licon_enclosure_dir"], tpl["rail_li1"]
    lo, hi = span[0] + ru["licon_diff_enclosure_dir"], span[1] - ru["licon_diff_enclosure_dir"]
    rail = _row_rail(kind)
    if net != rail:
        if kind == "n":
            lo = max(lo, rail_li[rail][1] + ru["li_space"] + li_enc)
        else:
            hi = min(hi, rail_li[rail][0] - ru["li_space"] - li_enc)
    centres = _licon_stack(lo, hi)
    if not centres:
        return None
    s0, s1 = centres[0] - half - li_enc, centres[-1] + half + li_enc
    if net == rail:
        s0, s1 = (rail_li[net][0], s1) if kind == "n" else (s0, rail_li[net][1])
    return centres, (_r(s0), _r(s1))


def _rows(d: Drawing) -> None:
    cell = d.cell
    _, _, ru = _t()
    enc, half = ru["licon_diff_enclosure"], ru["licon_size"] / 2
    inner = stack_nodes(cell)
    for kind, row in (("n", cell.stick.n_row), ("p", cell.stick.p_row)):
        # diffusion: one rectangle per finger, reaching over both contact columns
        for gi in range(1, len(row), 2):
            if row[gi] is None:
                continue
            y0, y1 = diff_span(kind, cell.device(row[gi]).w)
            for col in (gi - 1, gi + 1):
                if row[col] is None:
                    raise StickError(f"{cell.name}: finger at column {gi} meets a diffusion break")
            d.add("diff", _x(cell, gi - 1) - half - enc, y0, _x(cell, gi + 1) + half + enc, y1)
        # contacts and li1 straps
        for col in range(0, len(row), 2):
            span = _column_span(cell, row, kind, col // 2)
            if span is None or row[col] in inner:
                continue
            net, x = row[col], _x(cell, col)
            stack = contact_stack(kind, net, span)
            if stack is None:
                raise StickError(f"{cell.name}: no room for a contact on {net} at column {col} ({kind} row)")
            centres, (s0, s1) = stack
            for yc in centres:
                d.add("licon", x - half, yc - half, x + half, yc + half, net)
            d.add("li1", x - ru["li_width"] / 2, s0, x + ru["li_width"] / 2, s1, net)
        # straps through the channel where n and p share a non-rail net
    for col in range(0, len(cell.stick.n_row), 2):
        n_net, p_net = cell.stick.n_row[col], cell.stick.p_row[col]
        if n_net is not None and n_net == p_net and n_net not in (_row_rail("n"), _row_rail("p")):
            x = _x(cell, col)
            straps = [r for r in d.on("li1") if r.net == n_net and abs((r.x0 + r.x1) / 2 - x) < 1e-6]
            y0, y1 = min(r.y0 for r in straps), max(r.y1 for r in straps)
            d.add("li1", x - ru["li_width"] / 2, y0, x + ru["li_width"] / 2, y1, n_net)


def _column_strap(d: Drawing, net: str, col: int, kind: str):
    """The li1 strap of `net` over diffusion column `col` of the `kind` row, or None."""
    _, st, _ = _t()
    x, mid = _x(d.cell, 2 * col), sum(st["channel_li_y"]) / 2
    straps = [r for r in d.on("li1") if r.net == net and r.x0 < x < r.x1
              and (r.y1 < mid if kind == "n" else r.y0 > mid)]
    if not straps:
        return None
    return max(straps, key=lambda r: r.y1) if kind == "n" else min(straps, key=lambda r: r.y0)


def _track_drops(d: Drawing) -> None:
    """A track column whose net sits on one row only: that row's strap reaches into the channel to the track."""
    cell = d.cell
    _, st, _ = _t()
    y0, y1 = st["channel_li_y"]
    for net, c0, c1 in cell.stick.channel_tracks:
        for col in range(c0, c1 + 1):
            rows = {"n": cell.stick.n_row[2 * col], "p": cell.stick.p_row[2 * col]}
            on = [kind for kind, row_net in rows.items() if row_net == net]
            if len(on) != 1:
                continue
            strap = _column_strap(d, net, col, on[0])
            if strap is None:
                raise StickError(f"{cell.name}: track {net} meets column {2 * col}, where {net} has no li1 to reach it")
            if on[0] == "n":
                strap.y1 = max(strap.y1, y1)
            else:
                strap.y0 = min(strap.y0, y0)


def _gate_net(cell: Cell, gi: int) -> dict:
    """Gate nets at gate column gi, per row kind."""
    nets = {}
    for kind, row in (("n", cell.stick.n_row), ("p", cell.stick.p_row)):
        if row[gi] is not None:
            nets[kind] = cell.device(row[gi]).g
    return nets


def _gates(d: Drawing) -> None:
    cell = d.cell
    _, st, ru = _t()
    pw = ru["poly_width"] / 2
    for gi in range(1, len(cell.stick.n_row), 2):
        nets = _gate_net(cell, gi)
        if not nets:                              # an empty gate column
            continue
        x = _x(cell, gi)
        spans = {k: diff_span(k, cell.device((cell.stick.n_row if k == "n" else cell.stick.p_row)[gi]).w)
                 for k in nets}
        if len(set(nets.values())) == 1:          # one poly line across both rows
            y0 = min(s[0] for s in spans.values()) - ru["poly_endcap"]
            y1 = max(s[1] for s in spans.values()) + ru["poly_endcap"]
            d.add("poly", x - pw, y0, x + pw, y1, next(iter(nets.values())))
        else:
            raise StickError(f"{cell.name}: split gates at column {gi} ({nets}) are not drawable yet")
    cy0, cy1 = st["gate_contact_y"]
    half = ru["licon_size"] / 2
    pe, pe_dir = ru["licon_poly_enclosure"], ru["licon_poly_enclosure_dir"]
    bars = _gate_bars(cell)
    for net, col in cell.stick.gate_contacts.items():
        x = _x(cell, 2 * col)
        for gi in (2 * col - 1, 2 * col + 1):       # neighbouring poly must be this net
            if 0 < gi < len(cell.stick.n_row) and set(_gate_net(cell, gi).values()) - {net}:
                raise StickError(f"{cell.name}: contact of {net} at column {2 * col} sits beside another gate")
        if any(r.layer == "li1" and r.x0 < x < r.x1 and r.y0 < cy1 and r.y1 > cy0 for r in d.rects):
            raise StickError(f"{cell.name}: contact of {net} at column {2 * col} lands on a channel strap")
    _check_bars_clear(cell, bars)
    for net, col in cell.stick.gate_contacts.items():
        x = _x(cell, 2 * col)
        d.add("licon", x - half, cy0, x + half, cy1, net)
        pad = d.add("poly", x - half - pe, cy0 - pe_dir, x + half + pe, cy1 + pe_dir, net)
        le = ru["li_licon_enclosure_dir"]      # along x: the channel is too low for it along y
        d.add("li1", x - half - le, cy0, x + half + le, cy1, net)
        x0, x1 = bars[net]
        d.add("poly", x0, pad.y0, x1, pad.y1, net)         # bar joining every finger of this gate


def _gate_bars(cell: Cell) -> dict:
    """net -> (x0, x1) of the channel poly bar from its contact pad over all its fingers."""
    _, _, ru = _t()
    pw = ru["poly_width"] / 2
    pad_half = ru["licon_size"] / 2 + ru["licon_poly_enclosure"]
    bars = {}
    for net, col in cell.stick.gate_contacts.items():
        x = _x(cell, 2 * col)
        gate_xs = [_x(cell, gi) for gi in range(1, len(cell.stick.n_row), 2) if net in _gate_net(cell, gi).values()]
        bars[net] = (_r(min(gate_xs + [x - pad_half + pw]) - pw), _r(max(gate_xs + [x + pad_half - pw]) + pw))
    return bars


def _check_bars_clear(cell: Cell, bars: dict) -> None:
    """No channel poly bar may cross, or come within poly.2 of, another net's gate or bar."""
    _, _, ru = _t()
    pw = ru["poly_width"] / 2
    others = [(nets, _x(cell, gi) - pw, _x(cell, gi) + pw, f"gate column {gi}")
              for gi in range(1, len(cell.stick.n_row), 2) for nets in [set(_gate_net(cell, gi).values())] if nets]
    others += [({net}, x0, x1, f"the bar of {net}") for net, (x0, x1) in bars.items()]
    for net, (x0, x1) in bars.items():
        for nets, o0, o1, what in others:
            if nets - {net} and max(o0 - x1, x0 - o1) < ru["poly_space"] - 1e-9:
                raise StickError(f"{cell.name}: poly bar of {net} (x {x0}..{x1}) crosses or nears {what} "
                                 f"({'/'.join(sorted(nets))})")


def _channel_tracks(d: Drawing) -> None:
    cell = d.cell
    _, st, ru = _t()
    y0, y1 = st["channel_li_y"]
    for net, c0, c1 in cell.stick.channel_tracks:
        for col in range(c0, c1 + 1):
            entries = {cell.stick.n_row[2 * col], cell.stick.p_row[2 * col]}
            through = [r for r in d.on("li1") if r.net not in (net, None) and r.x0 <= _x(cell, 2 * col) <= r.x1
                       and r.y0 < y1 and r.y1 > y0]
            if through:
                raise StickError(f"{cell.name}: track {net} crosses {through[0].net} at column {2 * col}")
            if col in (c0, c1) and net not in entries:
                raise StickError(f"{cell.name}: track {net} ends on column {2 * col}, which is not {net}")
        hw = ru["li_width"] / 2
        d.add("li1", _x(cell, 2 * c0) - hw, y0, _x(cell, 2 * c1) + hw, y1, net)


def grid_points(d: Drawing):
    tpl, _, _ = _t()
    g = tpl["pin_grid"]
    xs = [_r(g["x0"] + k * g["dx"]) for k in range(int(d.width / g["dx"]) + 1) if g["x0"] + k * g["dx"] < d.width]
    ys = [_r(g["y0"] + k * g["dy"]) for k in range(int(tpl["row_height"] / g["dy"]) + 1)
          if g["y0"] + k * g["dy"] < tpl["row_height"]]
    return xs, ys


def _pins(d: Drawing) -> None:
    """Each signal pin is its net's li1, plus a tab reaching a routing-grid point if none is covered."""
    cell = d.cell
    _, st, ru = _t()
    xs, ys = grid_points(d)
    hw = ru["li_width"] / 2
    for net in (*cell.inputs, *cell.outputs):
        shapes = [r for r in d.on("li1") if r.net == net]
        if not shapes:
            raise StickError(f"{cell.name}: pin {net} has no li1")
        hit = [(x, y) for r in shapes for x in xs for y in ys if r.contains(x, y, hw)]
        if not hit:
            hit = [_pin_tab(d, net, shapes, xs, ys)]
        best = min(hit, key=lambda p: (abs(p[1] - sum(st["channel_li_y"]) / 2), p[0]))
        shapes = [r for r in d.on("li1") if r.net == net]
        for r in shapes:
            d.add("li1_pin", r.x0, r.y0, r.x1, r.y1, net)
        d.pins[net] = shapes
        d.labels.append(("li1_label", net, best[0], best[1]))


def _pin_tab(d: Drawing, net: str, shapes: list, xs: list, ys: list):
    """Extend the net's li1 sideways to the nearest clear routing-grid point: on the channel's grid row
    first, then on the rows nearest it that the net's li1 crosses."""
    _, st, ru = _t()
    hw = ru["li_width"] / 2
    mid = sum(st["channel_li_y"]) / 2
    others = [r for r in d.on("li1") if r.net != net]
    for yc in sorted(ys, key=lambda y: (round(abs(y - mid), 6), y)):
        reach = [r for r in shapes if r.y0 < yc + hw and r.y1 > yc - hw]
        if not reach:
            continue
        for x in sorted(xs, key=lambda x: min(abs(x - (r.x0 + r.x1) / 2) for r in reach)):
            for r in reach:
                tab = Rect("li1", min(x - hw, r.x0), yc - hw, max(x + hw, r.x1), yc + hw, net)
                if tab.x0 >= ru["li_edge_margin"] - 1e-9 and tab.x1 <= d.width - ru["li_edge_margin"] + 1e-9 \
                        and all(tab.gap(o) >= ru["li_space"] - 1e-9 for o in others):
                    d.rects.append(tab)
                    return x, yc
    raise StickError(f"{d.cell.name}: pin {net} cannot reach a routing-grid point")


def _check_li_spacing(d: Drawing) -> None:
    """Different nets' li1 must keep li.3 apart; a short here is a stick error, not a DRC surprise."""
    _, _, ru = _t()
    li = [r for r in d.on("li1") if r.net]
    for i, a in enumerate(li):
        for b in li[i + 1:]:
            if a.net != b.net and a.gap(b) < ru["li_space"] - 1e-9:
                raise StickError(f"{d.cell.name}: li1 of {a.net} and {b.net} too close ({a.gap(b):.3f} um)")


# --------------------------------------------------------------------------- output
def to_gdstk(d: Drawing) -> gdstk.Cell:
    gcell = gdstk.Cell(d.cell.name)
    for r in d.rects:
        lay, dt = S.layer(r.layer)
        gcell.add(gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1), layer=lay, datatype=dt))
    for lname, points in d.polygons:
        lay, dt = S.layer(lname)
        gcell.add(gdstk.Polygon(points, layer=lay, datatype=dt))
    for lname, text, x, y in d.labels:
        lay, dt = S.layer(lname)
        gcell.add(gdstk.Label(text, (x, y), layer=lay, texttype=dt))
    return gcell


def write_gds(cell: Cell, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(name=S.spec()["library"]["name"], unit=1e-6, precision=1e-9)
    lib.add(to_gdstk(draw(cell)))
    lib.write_gds(str(path))
    return path


def write_library(cells, path: Path) -> Path:
    """All cells in one GDS file (what the flow and the LEF writer read)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(name=S.spec()["library"]["name"], unit=1e-6, precision=1e-9)
    for cell in cells:
        lib.add(to_gdstk(draw(cell)))
    lib.write_gds(str(path))
    return path
