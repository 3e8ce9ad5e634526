"""Proof that no cell of ours is a kit cell, near copies included: a KLayout XOR of the compared
layers (spec `signoff.kit_copy.layers`: diff, poly, met1) against every kit cell at its best alignment.

Fraction of a layer: the area of each side that lies beyond the other side grown by the edge
tolerance t (`signoff.kit_copy.edge_tolerance`), over the two areas,
    (area(ours - (kit + t)) + area(kit - (ours + t))) / (area(ours) + area(kit)),
0 when the layer is empty in both. With t = 0 it is area(ours XOR kit) / (A + B). The tolerance
makes a copy whose edges each moved by at most t (every shape grown or shrunk a grid step or two)
the same as the kit cell on that layer, whatever the area those slivers add up to: on a thin layer
they are several percent, so no area fraction alone could tell such a copy apart. Beyond t an edge
counts in full. The layer matches when its fraction is at most f (`signoff.kit_copy.fraction`).

Alignment: the kit cell in each of four orientations (N as drawn; FN mirrored about the vertical
axis; FS flipped about the horizontal axis; S rotated 180), moved by each candidate translation:
one that brings a corner or the centre of a bounding box (each compared layer's, and their
union's) of the kit cell onto the same point of ours, snapped to the manufacturing grid. One shape
added or removed changes one layer only, so the other layers' boxes still give the true shift.

Copy: at one alignment, either every compared layer matches, or all but one match and a matching
layer holds shapes of the kit cell's own. Own shapes are those beyond the template: any diff or
poly, met1 outside its rails. The rails are in every cell and an empty layer is in many, so they
are no evidence on their own: without that clause any cell with one layer would "copy" a fill cell.
As one number, the score of an alignment is min(worst fraction, max(second-worst fraction, best
fraction among own layers)); a kit cell is copied when its best score is at most f. The best
alignment minimises the score, and the nearest kit cell has the least best score.

Pruning: whatever the alignment, area(ours - (kit + t)) >= A - area(kit + t), and the same the
other way; growing a region and moving or turning it commute, so
(max(0, A - area(kit + t)) + max(0, B - area(ours + t))) / (A + B) is a lower bound of the layer's
fraction, and the score of these bounds a lower bound of the kit cell's score
(the score never falls when a fraction rises). Kit cells are visited in order of that bound and the
search stops once the bound exceeds both f and the best score found: a kit cell not visited can be
neither a copy nor nearer.
"""
from __future__ import annotations

import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import spec as S

ORIENTATIONS = {"N": kdb.Trans.R0, "FN": kdb.Trans.M90, "FS": kdb.Trans.M0, "S": kdb.Trans.R180}
TEMPLATE_LAYER = "met1"            # the one compared layer the template draws on (its rails)


def _rule() -> dict:
    return S.spec()["signoff"]["kit_copy"]


def compared_layers() -> tuple:
    return tuple(_rule()["layers"])


def copy_fraction() -> float:
    return float(_rule()["fraction"])


def edge_tolerance(dbu: float) -> int:
    """t in database units (the spec check keeps it a whole number of grid steps, >= 0)."""
    return round(float(_rule()["edge_tolerance"]) / dbu)


def grown(region: kdb.Region, t: int) -> kdb.Region:
    """The region with every edge moved out by t; square corners (sizing mode 2 keeps a right
    angle's corner square, the kit's layers are Manhattan)."""
    return region.sized(t, t, 2) if t else region


@dataclass(frozen=True)
class Match:
    """One kit cell at its best alignment against our cell."""
    kit_cell: str
    orientation: str
    shift: tuple                   # um, applied to the kit cell after its orientation
    fractions: dict                # layer -> XOR fraction
    score: float

    @property
    def is_copy(self) -> bool:
        return self.score <= copy_fraction()

    def describe(self) -> str:
        parts = " ".join(f"{n} {v:.3f}" for n, v in self.fractions.items())
        dx, dy = self.shift
        return f"{self.kit_cell} ({self.orientation}, shift {dx:+.3f} {dy:+.3f} um): {parts}"


def score(fractions: dict, own: frozenset) -> float:
    """At most f exactly when the copy criterion of the module docstring holds."""
    ranked = sorted(fractions.values())
    second_worst = ranked[-2] if len(ranked) > 1 else 0.0
    best_own = min((fractions[n] for n in own), default=1.0)
    return min(ranked[-1], max(second_worst, best_own))


@dataclass(frozen=True)
class Layer:
    """One compared layer of one side: merged shapes, the same grown by t, and its area."""
    region: kdb.Region
    grown: kdb.Region
    area: int

    @classmethod
    def of(cls, region: kdb.Region, t: int) -> "Layer":
        region = region.merged()
        return cls(region, grown(region, t), region.area())

    def transformed(self, trans) -> "Layer":
        return Layer(self.region.transformed(trans), self.grown.transformed(trans), self.area)

    def moved(self, dx: int, dy: int) -> "Layer":
        return Layer(self.region.moved(dx, dy), self.grown.moved(dx, dy), self.area)


def fraction(ours: Layer, theirs: Layer) -> float:
    """The part of both areas beyond the other side's edges by more than t (module docstring)."""
    total = ours.area + theirs.area
    if not total:
        return 0.0
    beyond = (ours.region - theirs.grown).area() + (theirs.region - ours.grown).area()
    return beyond / total


def _regions(layout: kdb.Layout, cell: kdb.Cell) -> dict:
    """Every compared layer of the cell, flattened, merged and grown by the edge tolerance."""
    t = edge_tolerance(layout.dbu)
    out = {}
    for name in compared_layers():
        idx = layout.find_layer(*S.layer(name))
        region = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
        out[name] = Layer.of(region, t)
    return out


def _template(bbox: kdb.Box, dbu: float) -> kdb.Region:
    """The template's met1 rails across the cell's width."""
    rails = kdb.Region()
    for net in (S.spec()["library"]["supplies"][k] for k in ("ground", "power")):
        y0, y1 = S.spec()["template"]["rail_met1"][net]
        rails.insert(kdb.Box(bbox.left, round(y0 / dbu), bbox.right, round(y1 / dbu)))
    return rails


@dataclass
class KitCell:
    name: str
    layers: dict                   # layer name -> Layer, as drawn
    own: frozenset                 # layers holding shapes beyond the template
    _oriented: dict

    def oriented(self, orientation: str) -> dict:
        if orientation not in self._oriented:
            trans = ORIENTATIONS[orientation]
            self._oriented[orientation] = {n: lay.transformed(trans) for n, lay in self.layers.items()}
        return self._oriented[orientation]


def _kit_cell(layout: kdb.Layout, cell: kdb.Cell) -> KitCell:
    layers = _regions(layout, cell)
    template = _template(cell.bbox(), layout.dbu)
    own = frozenset(n for n, lay in layers.items()
                    if not (lay.region - template if n == TEMPLATE_LAYER else lay.region).is_empty())
    return KitCell(cell.name, layers, own, {})


_KIT_CACHE: dict = {}


def kit_cells(kit_gds: Path | None = None) -> tuple:
    """Every kit cell's compared layers, read once per process (per edge tolerance); and the kit's
    database unit."""
    kit_gds = Path(kit_gds or S.kit()["kit_gds"])
    key = (kit_gds, float(_rule()["edge_tolerance"]))
    if key not in _KIT_CACHE:
        layout = kdb.Layout()
        layout.read(str(kit_gds))
        _KIT_CACHE[key] = ([_kit_cell(layout, c) for c in layout.each_cell()], layout.dbu)
    return _KIT_CACHE[key]


def lower_bound(ours: dict, kit: KitCell) -> float:
    """A score no alignment of the kit cell can beat (module docstring, Pruning)."""
    bounds = {}
    for n, mine in ours.items():
        theirs = kit.layers[n]
        total = mine.area + theirs.area
        beyond = max(0, mine.area - theirs.grown.area()) + max(0, theirs.area - mine.grown.area())
        bounds[n] = beyond / total if total else 0.0
    return score(bounds, kit.own)


def _anchors(box: kdb.Box) -> list:
    """Corners and centre, in doubled coordinates so a centre stays an integer."""
    corners = [(box.left, box.bottom), (box.right, box.bottom), (box.left, box.top), (box.right, box.top)]
    return [(2 * x, 2 * y) for x, y in corners] + [(box.left + box.right, box.bottom + box.top)]


def _boxes(layers: dict) -> list:
    boxes = [lay.region.bbox() for lay in layers.values() if lay.area]
    union = kdb.Box()
    for b in boxes:
        union += b
    return boxes + [union] if boxes else []


def translations(ours: dict, theirs: dict, grid: int) -> list:
    """Shifts (dbu, on the grid) that put an anchor of a kit box onto the same anchor of ours.
    Within the edge tolerance shifts a grid step apart may score the same, so the order names the
    true one first: the shift most box centres agree on (a centre stays put when every edge moves
    by the same amount, a corner does not), then the one most corners agree on."""
    centres, corners = Counter(), Counter()
    for b_ours, b_kit in zip(_boxes(ours), _boxes(theirs)):
        for i, ((xo, yo), (xk, yk)) in enumerate(zip(_anchors(b_ours), _anchors(b_kit))):
            shift = (grid * round((xo - xk) / (2 * grid)), grid * round((yo - yk) / (2 * grid)))
            (centres if i == 4 else corners)[shift] += 1        # _anchors: four corners, then the centre
    return sorted(centres | corners, key=lambda shift: (-centres[shift], -corners[shift], shift))


def _paired(ours: dict, theirs: dict) -> tuple:
    """The same layers kept in both (a layer empty on one side gives no box to align)."""
    keep = [n for n in ours if ours[n].area and theirs[n].area]
    return {n: ours[n] for n in keep}, {n: theirs[n] for n in keep}


def best_alignment(ours: dict, kit: KitCell, dbu: float) -> Match:
    grid = round(S.spec()["grid"] / dbu)
    best = None
    for orientation in ORIENTATIONS:
        theirs = kit.oriented(orientation)
        for dx, dy in translations(*_paired(ours, theirs), grid):
            fr = {n: fraction(ours[n], theirs[n].moved(dx, dy)) for n in ours}
            key = (score(fr, kit.own), sum(fr.values()))
            if best is None or key < best[0]:
                best = (key, Match(kit.name, orientation, (dx * dbu, dy * dbu), fr, key[0]))
            if key[1] == 0.0:
                return best[1]
    if best is None:               # nothing to align: no compared layer is drawn on both sides
        fr = {n: fraction(ours[n], kit.oriented("N")[n]) for n in ours}
        return Match(kit.name, "N", (0.0, 0.0), fr, score(fr, kit.own))
    return best[1]


def our_regions(our_gds: Path, cell_name: str, kit_dbu: float) -> dict:
    """Our cell's compared layers (name -> Layer), in the kit's database unit."""
    layout = kdb.Layout()
    layout.read(str(our_gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise S.SpecError(f"{our_gds} has no cell {cell_name}")
    if abs(layout.dbu - kit_dbu) > 1e-12:
        raise S.SpecError(f"{our_gds}: database unit {layout.dbu} um, the kit's is {kit_dbu} um")
    return _regions(layout, cell)


def compare(our_gds: Path, cell_name: str, kit_gds: Path | None = None) -> list:
    """Every kit cell that could be a copy or the nearest, at its best alignment, nearest first."""
    kit, dbu = kit_cells(kit_gds)
    ours = our_regions(our_gds, cell_name, dbu)
    limit = copy_fraction()
    visited = []
    for bound, kc in sorted(((lower_bound(ours, kc), kc) for kc in kit), key=lambda p: p[0]):
        if visited and bound > max(limit, visited[0].score):
            break
        visited.append(best_alignment(ours, kc, dbu))
        visited.sort(key=lambda m: (m.score, sum(m.fractions.values())))
    return visited


def copied_kit_cells(our_gds: Path, cell_name: str, kit_gds: Path | None = None) -> list:
    """Names of kit cells our cell is a copy or near copy of (empty for a cell of our own)."""
    return [m.kit_cell for m in compare(our_gds, cell_name, kit_gds) if m.is_copy]


def _top_cells(gds: Path) -> list:
    """The top cells of a layout file; a file KLayout cannot read as a layout is a SpecError."""
    if not Path(gds).is_file():
        raise S.SpecError(f"no GDS file {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        reason = str(err).splitlines()[0].split(" in Layout.read")[0]
        raise S.SpecError(f"{gds} is not a layout file ({reason})") from None
    tops = [c.name for c in layout.top_cells()]
    if not tops:
        raise S.SpecError(f"{gds} holds no cell")
    return tops


def check(gds: Path, cell_name: str) -> bool:
    """Print the nearest kit cell and any copies; True when the cell is a copy."""
    matches = compare(gds, cell_name)
    copies = [m for m in matches if m.is_copy]
    print(f"{cell_name}: nearest {matches[0].describe()}")
    for m in copies:
        print(f"{cell_name}: COPY OF {m.describe()} (every layer, or all but one with the kit's "
              f"own shapes, within {copy_fraction():g})")
    if not copies:
        print(f"{cell_name}: differs from every kit cell")
    return bool(copies)


def main(argv=None) -> int:
    """kitxor [OUT [GDS ...]]: every library cell (drawn into OUT), then every top cell of each GDS given."""
    from .. import cells as C
    from ..layout import stick as L
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else S.build_dir() / "kitxor"
    given = [(gds, name) for gds in map(Path, argv[1:]) for name in _top_cells(gds)]   # all read before any work
    targets = [(L.write_gds(cell, out / f"{cell.name}.gds"), cell.name) for cell in C.all_cells()]
    targets += given
    copies = [check(gds, name) for gds, name in targets]
    return 1 if any(copies) else 0
