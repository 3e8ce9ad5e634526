"""The kit XOR: our cells differ from every kit cell; a kit cell renamed, shifted one grid step,
mirrored, flipped, rotated, resized by up to the edge tolerance, or with one shape added or removed
is a copy; the fraction's and the edge tolerance's edges.

Every kit cell is read from the kit's GDS under $PDK_ROOT at test time and written renamed to tmp_path.
"""
import math
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from etchsizer import __main__ as cli
from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.layout import stick as L
from etchsizer.signoff import kitxor

KIT = S.kit()["kit_lib"] + "__"
STOLEN = S.cell_name("stolen")
F = S.spec()["signoff"]["kit_copy"]["fraction"]
LAYERS = kitxor.compared_layers()
TOLERANCE_STEPS = round(S.spec()["signoff"]["kit_copy"]["edge_tolerance"] / S.spec()["grid"])
RESIZED_LAYERS = LAYERS + ("li1",)       # every routing and device layer a thief would touch
EDGE = 0.001                 # the rules' "0.1 % inside / past" a limit
STOLEN_FROM = ["inv_1", "inv_4", "nand2_1", "dlxtp_1"]


@pytest.fixture(scope="module")
def kit():
    layout = kdb.Layout()
    layout.read(str(S.kit()["kit_gds"]))
    return layout


def grid(layout) -> int:
    return round(S.spec()["grid"] / layout.dbu)


def idx(layout, name) -> int:
    return layout.layer(*S.layer(name))


def region(layout, cell, name) -> kdb.Region:
    return kdb.Region(cell.begin_shapes_rec(idx(layout, name))).merged()


def stolen(kit, kit_cell, path, edit=None):
    """The kit cell copied flat under our name, edited, written to path."""
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    cell = copy.create_cell(STOLEN)
    cell.copy_tree(kit.cell(KIT + kit_cell))
    cell.flatten(True)
    if edit:
        edit(copy, cell)
    copy.write(str(path))
    return path


def origin_fraction(a: kdb.Region, b: kdb.Region) -> float:
    total = a.area() + b.area()
    return (a ^ b).area() / total if total else 0.0


def added_area(fraction: float, area: int) -> float:
    """Area of a disjoint shape that makes a layer of `area` differ by `fraction` from the kit's."""
    return 2 * area * fraction / (1 - fraction)


# --- edits a thief might make -------------------------------------------------------------------

def shift(dx: int, dy: int):
    def edit(layout, cell):
        cell.transform(kdb.Trans(dx * grid(layout), dy * grid(layout)))
    return edit


def orient(trans):
    def edit(layout, cell):
        cell.transform(trans)
    return edit


def free_box(layout, cell, name, w: int, h: int) -> kdb.Box:
    """A w x h box inside the cell, one grid step clear of the layer's shapes."""
    g = grid(layout)
    free = kdb.Region(cell.bbox()) - region(layout, cell, name).sized(g)
    centres = free.sized(-(w // 2), -(h // 2), 2)
    if centres.is_empty():
        raise AssertionError(f"no room for a {w} x {h} {name} box in {cell.name}")
    c = next(next(centres.each()).each_point_hull())
    return kdb.Box(c.x - w // 2, c.y - h // 2, c.x + w // 2, c.y + h // 2)


def add(name: str, aspect: int, area_of: str | None = None):
    """One rectangle (aspect:1) big enough that its layer (or, if the layer is empty, one the size
    of layer `area_of`) differs by twice the fraction."""
    def edit(layout, cell):
        g = grid(layout)
        area = region(layout, cell, area_of or name).area()
        h = 2 * g * math.ceil(math.sqrt(added_area(2 * F, area) / aspect) / (2 * g))
        cell.shapes(idx(layout, name)).insert(free_box(layout, cell, name, aspect * h, h))
    return edit


def remove(name: str, pick):
    def edit(layout, cell):
        shapes = cell.shapes(idx(layout, name))
        shapes.erase(pick(shapes.each(), key=lambda s: s.area()))
    return edit


def resize(steps: int, names=RESIZED_LAYERS):
    """Every shape of each layer (merged) grown (steps > 0) or shrunk by whole grid steps on every side."""
    def edit(layout, cell):
        d = steps * grid(layout)
        for name in names:
            shapes = cell.shapes(idx(layout, name))
            grown = region(layout, cell, name).sized(d, d, 2)
            shapes.clear()
            shapes.insert(grown)
    return edit


def both(*edits):
    def edit(layout, cell):
        for e in edits:
            e(layout, cell)
    return edit


GRID_STEP_EDITS = {
    "exact": None,
    "x+1": shift(1, 0), "x-1": shift(-1, 0), "y+1": shift(0, 1), "y-1": shift(0, -1),
    "mirrored": orient(kdb.Trans.M90), "flipped": orient(kdb.Trans.M0), "rotated": orient(kdb.Trans.R180),
}
ONE_SHAPE_EDITS = {
    "met1 square added": ("met1", add("met1", 1)),
    "diff rectangle added": ("diff", add("diff", 2)),
    "largest poly removed": ("poly", remove("poly", max)),
    "largest met1 removed": ("met1", remove("met1", max)),
    "largest diff removed": ("diff", remove("diff", max)),
}


def match_for(path, kit_cell):
    matches = {m.kit_cell: m for m in kitxor.compare(path, STOLEN)}
    return matches.get(KIT + kit_cell)


@pytest.mark.parametrize("edit", list(GRID_STEP_EDITS))
@pytest.mark.parametrize("kit_cell", STOLEN_FROM)
def test_moved_kit_copy_is_caught(kit, kit_cell, edit, tmp_path):
    path = stolen(kit, kit_cell, tmp_path / "stolen.gds", GRID_STEP_EDITS[edit])
    assert KIT + kit_cell in kitxor.copied_kit_cells(path, STOLEN)
    assert set(match_for(path, kit_cell).fractions.values()) == {0.0}   # the alignment undid the move


def resized_edits() -> dict:
    """Every resize within the tolerance, alone and with a move or an orientation."""
    out = {}
    for steps in range(1, TOLERANCE_STEPS + 1):
        for sign, word in ((1, "grown"), (-1, "shrunk")):
            out[f"{word} {steps}"] = resize(sign * steps)
    out["grown 1, x+1"] = both(resize(1), shift(1, 0))
    out[f"shrunk {TOLERANCE_STEPS}, mirrored"] = both(resize(-TOLERANCE_STEPS), orient(kdb.Trans.M90))
    out["poly grown 1, met1 shrunk 1"] = both(resize(1, ("poly",)), resize(-1, ("met1",)))
    return out


RESIZED_EDITS = resized_edits()


@pytest.mark.parametrize("edit", list(RESIZED_EDITS))
@pytest.mark.parametrize("kit_cell", STOLEN_FROM)
def test_resized_kit_copy_is_caught(kit, kit_cell, edit, tmp_path):
    """Edges moved by up to the edge tolerance count as the kit's own edges: the copy is named, each
    layer at fraction 0, though the resize changed the thin layers' area by several percent."""
    path = stolen(kit, kit_cell, tmp_path / "stolen.gds", RESIZED_EDITS[edit])
    ours = kdb.Layout()
    ours.read(str(path))
    plain = {n: origin_fraction(region(ours, ours.cell(STOLEN), n), region(kit, kit.cell(KIT + kit_cell), n))
             for n in LAYERS}
    assert max(plain.values()) > F, "the case must be past the fraction without the tolerance"
    assert KIT + kit_cell in kitxor.copied_kit_cells(path, STOLEN)
    assert set(match_for(path, kit_cell).fractions.values()) == {0.0}


@pytest.mark.parametrize("sign", [1, -1], ids=["grown", "shrunk"])
@pytest.mark.parametrize("kit_cell", STOLEN_FROM)
def test_resize_one_step_past_the_tolerance_is_no_copy(kit, kit_cell, sign, tmp_path):
    """One grid step past the tolerance on every edge leaves a sliver of one step on every shape:
    at least two layers then differ by more than the fraction, so the verdict is no copy."""
    path = stolen(kit, kit_cell, tmp_path / "stolen.gds", resize(sign * (TOLERANCE_STEPS + 1)))
    assert KIT + kit_cell not in kitxor.copied_kit_cells(path, STOLEN)
    match = match_for(path, kit_cell)
    assert match is not None and match.shift == (0.0, 0.0)
    assert sum(v > F for v in match.fractions.values()) >= 2, match.describe()


def widen_largest(name: str, steps: int):
    """The largest shape of one layer grown by whole grid steps, alone."""
    def edit(layout, cell):
        shapes = cell.shapes(idx(layout, name))
        largest = max(shapes.each(), key=lambda s: s.area())
        poly = largest.polygon
        shapes.erase(largest)
        shapes.insert(kdb.Region(poly).sized(steps * grid(layout), steps * grid(layout), 2))
    return edit


@pytest.mark.parametrize("sign", [1, -1], ids=["grown", "shrunk"])
@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("layer", LAYERS)
def test_edge_tolerance_edge(kit, layer, side, sign, tmp_path):
    """The tolerance's own gate, one layer and one shape: at t the layer is the kit's (fraction 0),
    one grid step past it the sliver counts."""
    steps = TOLERANCE_STEPS + (0 if side == "inside" else 1)
    path = stolen(kit, "dlxtp_1", tmp_path / "stolen.gds", widen_largest(layer, sign * steps))
    fractions = match_for(path, "dlxtp_1").fractions
    assert {n for n, v in fractions.items() if v} == (set() if side == "inside" else {layer})


@pytest.mark.parametrize("edit", list(ONE_SHAPE_EDITS))
@pytest.mark.parametrize("kit_cell", STOLEN_FROM)
def test_kit_copy_with_one_shape_changed_is_caught(kit, kit_cell, edit, tmp_path):
    layer, change = ONE_SHAPE_EDITS[edit]
    path = stolen(kit, kit_cell, tmp_path / "stolen.gds", change)
    ours = kdb.Layout()
    ours.read(str(path))
    theirs = kit.cell(KIT + kit_cell)
    changed = {n: origin_fraction(region(ours, ours.cell(STOLEN), n), region(kit, theirs, n)) for n in LAYERS}
    assert {n for n, v in changed.items() if v} == {layer}
    assert changed[layer] > F, "the case must take its layer past the fraction"
    assert KIT + kit_cell in kitxor.copied_kit_cells(path, STOLEN)
    fractions = match_for(path, kit_cell).fractions
    assert {n for n, v in fractions.items() if v} == {layer}


@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_our_cell_differs_from_every_kit_cell(func, tmp_path):
    cell = C.get(func)
    gds = L.write_gds(cell, tmp_path / f"{cell.name}.gds")
    assert kitxor.copied_kit_cells(gds, cell.name) == []


# --- the gate's edges, exact by construction ---------------------------------------------------

def area_block(layout, area: int, x0: int, y0: int) -> kdb.Region:
    """On-grid rectangles of exactly `area` (a whole number of grid squares): a block 100 grid steps
    wide and the remainder as one row on top of it."""
    g = grid(layout)
    rows, rest = divmod(area // (g * g), 100)
    block = kdb.Region(kdb.Box(x0, y0, x0 + 100 * g, y0 + rows * g))
    if rest:
        block.insert(kdb.Box(x0, y0 + rows * g, x0 + rest * g, y0 + (rows + 1) * g))
    return block


def edge_case(fraction: float, layer: str, fails: str | None, side: str):
    """The layer differs by `fraction` (0.1 % inside or past), `fails` (if any) is removed whole."""
    def edit(layout, cell):
        g = grid(layout)
        if fails:
            cell.shapes(idx(layout, fails)).clear()
        target = added_area(fraction * (1 - EDGE if side == "inside" else 1 + EDGE), region(layout, cell, layer).area())
        squares = (math.floor if side == "inside" else math.ceil)(target / g ** 2)
        box = region(layout, cell, layer).bbox()
        cell.shapes(idx(layout, layer)).insert(area_block(layout, squares * g * g, box.left, cell.bbox().top + 200 * g))
    return edit


EDGES = [  # kit cell, layer at the edge, layer that fails whole (the one allowed miss)
    ("dlxtp_1", "diff", "poly"),
    ("dlxtp_1", "poly", "diff"),
    ("dlxtp_1", "met1", "poly"),
    ("fill_8", "met1", None),   # template only: every layer must match
]


@pytest.mark.parametrize("side", ["inside", "past"])
@pytest.mark.parametrize("kit_cell, layer, fails", EDGES)
def test_fraction_edge(kit, kit_cell, layer, fails, side, tmp_path):
    path = stolen(kit, kit_cell, tmp_path / "stolen.gds", edge_case(F, layer, fails, side))
    ours = kdb.Layout()
    ours.read(str(path))
    realised = origin_fraction(region(ours, ours.cell(STOLEN), layer), region(kit, kit.cell(KIT + kit_cell), layer))
    if side == "inside":
        assert F * (1 - 1.5 * EDGE) < realised <= F * (1 - EDGE)
        assert KIT + kit_cell in kitxor.copied_kit_cells(path, STOLEN)
    else:
        assert F * (1 + EDGE) <= realised < F * (1 + 1.5 * EDGE)
        assert KIT + kit_cell not in kitxor.copied_kit_cells(path, STOLEN)


def test_template_alone_is_no_evidence(kit, tmp_path):
    """A fill cell (rails only) plus a diff rectangle: one layer fails and the layers that match
    (empty poly, the met1 rails) hold nothing of the fill cell's own, so it is no copy of it."""
    path = stolen(kit, "fill_8", tmp_path / "stolen.gds", add("diff", 2, area_of="met1"))
    ours = kdb.Layout()
    ours.read(str(path))
    assert not region(ours, ours.cell(STOLEN), "diff").is_empty()
    assert KIT + "fill_8" not in kitxor.copied_kit_cells(path, STOLEN)


def test_one_own_layer_is_evidence(kit, tmp_path):
    """The diode (its diff is its own) with a met1 square added is a copy of the diode."""
    path = stolen(kit, "diode_2", tmp_path / "stolen.gds", add("met1", 1))
    assert KIT + "diode_2" in kitxor.copied_kit_cells(path, STOLEN)


# --- the command line -------------------------------------------------------------------------

def test_command_line_reports_nearest_kit_cell(tmp_path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([sys.executable, "-m", "etchsizer", "kitxor", str(tmp_path)], env=env,
                         capture_output=True, text=True, cwd=S.REPO, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    for cell in C.all_cells():
        nearest = [line for line in run.stdout.splitlines() if line.startswith(f"{cell.name}: nearest {KIT}")]
        assert len(nearest) == 1, run.stdout
        for name in LAYERS:
            assert f" {name} 0." in nearest[0] or f" {name} 1." in nearest[0], nearest[0]
        assert f"{cell.name}: differs from every kit cell" in run.stdout


def test_planted_copy_fails_the_step(kit, tmp_path, capsys):
    path = stolen(kit, "inv_1", tmp_path / "stolen.gds", shift(1, 0))
    assert kitxor.main([str(tmp_path / "out"), str(path)]) == 1
    assert f"{STOLEN}: COPY OF {KIT}inv_1 " in capsys.readouterr().out


def test_missing_gds_is_one_line(tmp_path, capsys):
    assert cli.main(["kitxor", str(tmp_path / "out"), str(tmp_path / "none.gds")]) == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith("etchsizer kitxor: no GDS file") and "\n" not in err


def test_unknown_kit_is_one_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("ES_KIT", "nokit")
    assert cli.main(["kitxor", str(tmp_path)]) == 1
    err = capsys.readouterr().err.strip()
    assert "nokit" in err and "\n" not in err


def pruning_subjects(kit, tmp_path) -> dict:
    cell = C.get("inv_4")
    return {"ours": (L.write_gds(cell, tmp_path / f"{cell.name}.gds"), cell.name),
            "resized copy": (stolen(kit, "inv_1", tmp_path / "stolen.gds", resize(TOLERANCE_STEPS)), STOLEN)}


@pytest.mark.parametrize("subject", ["ours", "resized copy"])
def test_pruning_keeps_every_possible_copy(kit, subject, tmp_path):
    """Against every kit cell, unpruned: no kit cell's area bound exceeds its best score (so the
    pruned search skips only cells that could be neither a copy nor nearer), and the pruned search
    names the same nearest cell. The resized copy's areas differ from the kit cell's by several
    percent, which a bound ignoring the edge tolerance would take for a difference."""
    gds, name = pruning_subjects(kit, tmp_path)[subject]
    cells, dbu = kitxor.kit_cells()
    ours = kitxor.our_regions(gds, name, dbu)
    every = [kitxor.best_alignment(ours, kc, dbu) for kc in cells]
    bounds = {kc.name: kitxor.lower_bound(ours, kc) for kc in cells}
    assert [m.kit_cell for m in every if bounds[m.kit_cell] > m.score] == []
    nearest = min(m.score for m in every)
    assert kitxor.compare(gds, name)[0].kit_cell in {m.kit_cell for m in every if m.score == nearest}
