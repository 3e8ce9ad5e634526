"""LEF view from Magic: our GDS read into Magic in a scratch folder, `lef write -toplayer`.

Magic takes the macro properties (LEFclass, LEFsite, LEFsymmetry) and each port's class, use
and shape from the layout; this module sets them in a Magic Tcl script, writes one LEF per
cell, and merges them into the library's one LEF file. The checks below read that LEF back:
SIZE against the boundary layer, every pin rectangle against the layout's pin shapes.

    python -m etchsizer lef        # regenerate views/es_sc_hd.lef
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as C
from ..layout import stick as L
from ..signoff import magic as M
from .. import spec as S

BUILD = S.build_dir() / "views" / "lef"

# How the kit's LEF marks each pin of a cell (sky130_fd_sc_hd.lef): (DIRECTION, USE, SHAPE).
_SUPPLY_ROLE = {
    "power": ("inout", "power", "abutment"),
    "ground": ("inout", "ground", "abutment"),
    "nwell": ("inout", "power", None),
    "pwell": ("inout", "ground", None),
}


class LefError(S.EtchError, RuntimeError):
    """Magic failed, or the LEF it wrote does not describe the layout."""


def view_path() -> Path:
    views = S.spec()["views"]
    return S.REPO / views["dir"] / views["lef"]["file"].format(lib=S.spec()["library"]["name"])


def pin_roles(cell) -> dict:
    """pin -> (direction, use, shape or None), in the cell's port order."""
    sup = S.spec()["library"]["supplies"]
    roles = {p: ("input", "signal", None) for p in cell.inputs}
    roles.update({p: ("output", "signal", None) for p in cell.outputs})
    roles.update({sup[k]: role for k, role in _SUPPLY_ROLE.items()})
    return {p: roles[p] for p in cell.ports}


# --------------------------------------------------------------------------- Magic
def _tcl_cell(cell, outdir: Path) -> str:
    views = S.spec()["views"]["lef"]
    site = S.spec()["template"]["site"]["name"]
    lines = [f"load {cell.name}", "select top cell",
             f"property LEFclass {views['class']}",
             f"property LEFsite {site}",
             f"property LEFsymmetry \"{views['symmetry']}\""]
    for index, (pin, (direction, use, shape)) in enumerate(pin_roles(cell).items(), start=1):
        # Every port comes from a pin shape with its label in our GDS. Magic's port command
        # reports a miss as text and returns "", never as a Tcl error: make it one.
        lines += [f"if {{[port {pin} index] eq \"\"}} {{ error \"{cell.name}: no port {pin}\" }}",
                  f"port {pin} index {index}",
                  f"port {pin} class {direction}", f"port {pin} use {use}"]
        if shape:
            lines.append(f"port {pin} shape {shape}")
    lines.append(f"lef write {outdir / cell.name}.lef -toplayer")
    return "\n".join(lines)


def magic_script(gds: Path, cells, outdir: Path) -> str:
    body = [M.tcl_read(gds), M.tcl_report_cell(cells[0].name)]
    for c in cells:      # each cell's bbox, for magic.verify_loaded (cells listed once above)
        body += [f"load {c.name}", "select top cell", "units microns",
                 f"puts \"{M.MARK} bbox {c.name} [box values]\"", "units internal", _tcl_cell(c, outdir)]
    return "\n".join(body) + "\n"


# --------------------------------------------------------------------------- merge
_HEADER_END = re.compile(r"^MACRO ", re.M)


def merge(texts: list[str]) -> str:
    """One library LEF: the first file's header, every MACRO, one END LIBRARY."""
    if not texts:
        raise LefError("no LEF to merge")
    header = texts[0][:_HEADER_END.search(texts[0]).start()]
    macros = []
    for text in texts:
        start = _HEADER_END.search(text)
        if not start:
            raise LefError("Magic wrote a LEF with no MACRO")
        macros.append(text[start.start():].replace("END LIBRARY", "").rstrip() + "\n")
    return header + "".join(macros) + "END LIBRARY\n"


def generate(cells=None, folder: Path = BUILD) -> str:
    """The library LEF regenerated from source: layout -> GDS -> Magic -> merged LEF text."""
    cells = list(cells or C.all_cells())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = L.write_library(cells, folder / f"{S.spec()['library']['name']}.gds")
    for old in folder.glob("*.lef"):
        old.unlink()
    run = M.run(magic_script(gds, cells, folder.resolve()), folder, "lef")
    M.verify_loaded(run, gds, [c.name for c in cells])
    texts = []
    for cell in cells:
        path = folder / f"{cell.name}.lef"
        if not path.is_file():
            raise LefError(f"Magic wrote no LEF for {cell.name} (see {run.log})")
        texts.append(path.read_text())
    return merge(texts)


def write(path: Path | None = None, cells=None) -> Path:
    path = Path(path or view_path())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(generate(cells))
    return path


# --------------------------------------------------------------------------- reading LEF
@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    shape: str = ""
    rects: list = field(default_factory=list)     # (layer, x0, y0, x1, y1)


@dataclass
class Macro:
    name: str
    cls: str = ""
    site: str = ""
    symmetry: str = ""
    origin: tuple = ()
    size: tuple = ()
    pins: dict = field(default_factory=dict)


def parse(text: str) -> dict:
    """MACRO name -> Macro. Reads only the statements Magic writes for a standard cell."""
    macros, macro, pin, layer, in_obs = {}, None, None, None, False
    for raw in text.splitlines():
        words = raw.replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key == "MACRO":
            macro = macros.setdefault(words[1], Macro(words[1]))
        elif macro is None:
            continue
        elif key == "END" and len(words) > 1 and words[1] == macro.name:
            macro = None
        elif key == "OBS":
            in_obs, pin = True, None
        elif key == "PIN":
            pin = macro.pins.setdefault(words[1], Pin(words[1]))
            in_obs = False
        elif key == "END" and pin is not None and len(words) > 1 and words[1] == pin.name:
            pin = None
        elif key == "END" and in_obs and len(words) == 1 and pin is None:
            in_obs = False
        elif key == "CLASS" and pin is None:
            macro.cls = words[1]
        elif key == "SITE":
            macro.site = words[1]
        elif key == "SYMMETRY":
            macro.symmetry = " ".join(words[1:])
        elif key == "ORIGIN":
            macro.origin = tuple(float(v) for v in words[1:3])
        elif key == "SIZE":
            macro.size = (float(words[1]), float(words[3]))
        elif pin is not None and key in ("DIRECTION", "USE", "SHAPE"):
            setattr(pin, key.lower(), words[1].lower())
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT" and pin is not None:
            pin.rects.append((layer, *(float(v) for v in words[1:5])))
    return macros


# --------------------------------------------------------------------------- checks
_PIN_LAYERS = {"li1": ("li1_pin", "li1_label"), "met1": ("met1_pin", "met1_label")}


def _layout_shapes(gds: Path, cell_name: str):
    """(klayout cell, layout, dbu) of one cell of a GDS file."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds} has no cell {cell_name}")
    return ly, cell


def _region(ly, cell, name: str):
    import klayout.db as kdb
    idx = ly.find_layer(*S.layer(name))
    reg = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
    return reg.merged()


def _labels(ly, cell, name: str) -> dict:
    """text -> list of label points (dbu) on a label layer."""
    idx = ly.find_layer(*S.layer(name))
    out = {}
    if idx is None:
        return out
    for shape in cell.shapes(idx).each():
        if shape.is_text():
            out.setdefault(shape.text_string, []).append(shape.text_pos)
    return out


def _net_pin_region(ly, cell, layer: str, net: str):
    """The layout's pin shapes on a routing layer that carry the net's label."""
    import klayout.db as kdb
    pin_layer, label_layer = _PIN_LAYERS[layer]
    shapes = _region(ly, cell, pin_layer)
    points = _labels(ly, cell, label_layer).get(net, [])
    keep = kdb.Region()
    for poly in shapes.each():
        if any(poly.inside(p) for p in points):
            keep.insert(poly)
    return keep


def _rect_region(ly, rects):
    import klayout.db as kdb
    reg = kdb.Region()
    for _, x0, y0, x1, y1 in rects:
        reg.insert(kdb.Box(*(int(round(v / ly.dbu)) for v in (x0, y0, x1, y1))))
    return reg.merged()


def check(lef_text: str, gds: Path, cells=None) -> list[str]:
    """Problems with the LEF against the layout; empty when every check holds."""
    cells = list(cells or C.all_cells())
    macros = parse(lef_text)
    views = S.spec()["views"]["lef"]
    site = S.spec()["template"]["site"]["name"]
    sup = S.spec()["library"]["supplies"]
    problems = []
    for cell in cells:
        m = macros.get(cell.name)
        if m is None:
            problems.append(f"{cell.name}: no MACRO in the LEF")
            continue
        ly, kc = _layout_shapes(gds, cell.name)
        problems += _check_header(m, views, site)
        problems += _check_size(m, ly, kc)
        problems += _check_roles(m, cell)
        for pin in m.pins.values():
            if pin.name in (sup["nwell"], sup["pwell"]):
                problems += _check_well_pin(m, pin, ly, kc, pin.name == sup["nwell"])
            else:
                problems += _check_routing_pin(m, pin, ly, kc)
    return problems


def _check_header(m: Macro, views: dict, site: str) -> list[str]:
    got = (m.cls, m.site, m.symmetry, m.origin)
    want = (views["class"], site, views["symmetry"], (0.0, 0.0))
    return [] if got == want else [f"{m.name}: CLASS/SITE/SYMMETRY/ORIGIN {got}, expected {want}"]


def _check_size(m: Macro, ly, kc) -> list[str]:
    bound = _region(ly, kc, "boundary").bbox()
    want = (0.0, 0.0, bound.width() * ly.dbu, bound.height() * ly.dbu)
    got = (bound.left * ly.dbu, bound.bottom * ly.dbu, *(m.size or (None, None)))
    ok = all(g is not None and abs(g - w) < ly.dbu / 2 for g, w in zip(got, want))
    return [] if ok else [f"{m.name}: SIZE {m.size} differs from the boundary {want[2:]} at {got[:2]}"]


def _check_roles(m: Macro, cell) -> list[str]:
    problems = []
    roles = pin_roles(cell)
    if set(m.pins) != set(roles):
        problems.append(f"{m.name}: LEF pins {sorted(m.pins)}, cell ports {sorted(roles)}")
    for name, (direction, use, shape) in roles.items():
        pin = m.pins.get(name)
        if pin and (pin.direction, pin.use, pin.shape or None) != (direction, use, shape):
            problems.append(f"{m.name}.{name}: DIRECTION/USE/SHAPE "
                            f"{(pin.direction, pin.use, pin.shape)}, expected {(direction, use, shape)}")
        if pin and not pin.rects:
            problems.append(f"{m.name}.{name}: pin has no shape")
    return problems


def _check_routing_pin(m: Macro, pin: Pin, ly, kc) -> list[str]:
    """Every LEF rectangle lies on the net's pin shapes, and every pin shape is in the LEF."""
    problems = []
    for layer in sorted({r[0] for r in pin.rects} | set(_PIN_LAYERS)):
        lef = _rect_region(ly, [r for r in pin.rects if r[0] == layer])
        if layer not in _PIN_LAYERS:
            problems.append(f"{m.name}.{pin.name}: pin on layer {layer}, not a pin layer")
            continue
        shapes = _net_pin_region(ly, kc, layer, pin.name)
        off = lef - shapes
        if not off.is_empty():
            problems.append(f"{m.name}.{pin.name}: LEF {layer} pin off the layout's pin shape "
                            f"by {_um(ly, off)}")
        missed = shapes - lef
        if not missed.is_empty():
            problems.append(f"{m.name}.{pin.name}: layout {layer} pin shape missing from the LEF: "
                            f"{_um(ly, missed)}")
    return problems


def _check_well_pin(m: Macro, pin: Pin, ly, kc, nwell: bool) -> list[str]:
    """VPB lies on the drawn nwell (or its pin shape); VNB clear of the nwell, inside the cell
    or on its pwell pin shape (which the kit centres on the rail, half outside the boundary)."""
    lef = _rect_region(ly, pin.rects)
    well = _region(ly, kc, "nwell")
    if nwell:
        off = lef - (well + _optional_region(ly, kc, "nwell_pin"))
    else:
        allowed = _region(ly, kc, "boundary") + _optional_region(ly, kc, "pwell_pin")
        off = (lef - allowed) + (lef & well)
    if off.is_empty():
        return []
    return [f"{m.name}.{pin.name}: well pin off its well by {_um(ly, off)}"]


def _optional_region(ly, kc, name: str):
    """A layer the template may not draw (the well pin layers): empty when the spec lacks it."""
    import klayout.db as kdb
    return _region(ly, kc, name) if name in S.spec()["layers"] else kdb.Region()


def _um(ly, region) -> str:
    return "; ".join(str(p.to_dtype(ly.dbu)) for p in list(region.each())[:3])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    path = write(Path(argv[0]) if argv else None)
    problems = check(path.read_text(), BUILD / f"{S.spec()['library']['name']}.gds")
    for p in problems:
        print(f"etchsizer.views.lef: {p}", file=sys.stderr)
    print(path)
    return 1 if problems else 0
