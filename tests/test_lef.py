"""LEF view: the committed file is what Magic regenerates, and it describes the layout.

Damaged copies (a pin moved off its shape by 0.2 um and by one grid step, SIZE one grid
step off, a pin's USE swapped) must be caught; the undamaged file must pass.
"""
import re

import pytest

from etchsizer import cells as C
from etchsizer.views import lef
from etchsizer import spec as S


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    text = lef.generate(C.all_cells(), folder)
    return text, folder / f"{S.spec()['library']['name']}.gds"


@pytest.fixture(scope="module")
def committed():
    return lef.view_path().read_text()


def test_committed_lef_equals_regenerated(committed, regenerated):
    assert committed == regenerated[0]


def test_lef_describes_the_layout(committed, regenerated):
    assert lef.check(committed, regenerated[1]) == []


def test_every_cell_pin_and_macro_property(committed):
    macros = lef.parse(committed)
    views = S.spec()["views"]["lef"]
    for cell in C.all_cells():
        m = macros[cell.name]
        assert (m.cls, m.site, m.symmetry) == (views["class"], S.spec()["template"]["site"]["name"],
                                               views["symmetry"])
        assert list(m.pins) and set(m.pins) == set(cell.ports)
        for name, (direction, use, shape) in lef.pin_roles(cell).items():
            pin = m.pins[name]
            assert (pin.direction, pin.use, pin.shape or None) == (direction, use, shape), name


def _first_rect(text: str, macro: str, pin: str):
    """(start, end, numbers) of the first RECT of a pin in a macro."""
    start = text.index(f"MACRO {macro}")
    start = text.index(f"PIN {pin}\n", start)
    m = re.compile(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;").search(text, start)
    return m.start(), m.end(), [float(v) for v in m.groups()]


def _shift_pin(text: str, macro: str, pin: str, dx: float) -> str:
    a, b, (x0, y0, x1, y1) = _first_rect(text, macro, pin)
    return text[:a] + f"RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;" + text[b:]


@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
@pytest.mark.parametrize("role", ["input", "output", "VPWR"])
@pytest.mark.parametrize("dx", [0.2, -0.2])
def test_pin_moved_off_its_shape_is_caught(committed, regenerated, func, role, dx):
    cell = C.get(func)
    name = cell.name
    pin = {"input": cell.inputs[0], "output": cell.outputs[0]}.get(role, role)
    bad = _shift_pin(committed, name, pin, dx)
    problems = lef.check(bad, regenerated[1])
    assert any(f"{name}.{pin}" in p and "off the layout's pin shape" in p for p in problems), problems


@pytest.mark.parametrize("dx", [1, -1])
def test_pin_one_grid_step_off_is_caught(committed, regenerated, dx):
    """Just past the limit: the pin check has no tolerance, so one 5 nm step fails."""
    name = S.cell_name("inv_1")
    bad = _shift_pin(committed, name, "A", dx * S.spec()["grid"])
    assert any(f"{name}.A" in p for p in lef.check(bad, regenerated[1]))


def test_pin_shifted_by_zero_passes(committed, regenerated):
    """Just inside: the same edit with no shift leaves a passing file (the edit itself is sound)."""
    name = S.cell_name("inv_1")
    same = _shift_pin(committed, name, "A", 0.0)
    assert same == committed
    assert lef.check(same, regenerated[1]) == []


@pytest.mark.parametrize("delta", [1, -1])
def test_size_one_grid_step_off_is_caught(committed, regenerated, delta):
    name = S.cell_name("inv_4")
    macro = lef.parse(committed)[name]
    old = f"SIZE {macro.size[0]:.3f} BY"
    new = f"SIZE {macro.size[0] + delta * S.spec()['grid']:.3f} BY"
    bad_text = committed[:committed.index(f"MACRO {name}")] + \
        committed[committed.index(f"MACRO {name}"):].replace(old, new, 1)
    assert any(f"{name}: SIZE" in p for p in lef.check(bad_text, regenerated[1]))


def test_swapped_supply_use_is_caught(committed, regenerated):
    name = S.cell_name("inv_1")
    start = committed.index(f"MACRO {name}")
    pin = committed.index("PIN VPWR", start)
    bad = committed[:pin] + committed[pin:].replace("USE POWER", "USE GROUND", 1)
    assert any(f"{name}.VPWR" in p for p in lef.check(bad, regenerated[1]))


def test_missing_pin_is_caught(committed, regenerated):
    name = S.cell_name("inv_4")
    start = committed.index(f"MACRO {name}")
    a = committed.index("  PIN Y\n", start)
    b = committed.index("  END Y\n", a) + len("  END Y\n")
    assert any(f"{name}: LEF pins" in p for p in lef.check(committed[:a] + committed[b:], regenerated[1]))


def test_layout_without_a_body_pin_shape_is_refused(tmp_path):
    """Damaged layout: the pwell pin square under VNB removed. Magic then makes no VNB port,
    and the LEF writer must stop rather than write a macro without VNB."""
    import klayout.db as kdb
    from etchsizer.layout import stick as L
    from etchsizer.signoff import magic as M
    cells = [C.get("inv_1")]
    gds = L.write_library(cells, tmp_path / "damaged.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.clear_layer(ly.find_layer(*S.layer("pwell_pin")))
    ly.write(str(gds))
    with pytest.raises(M.MagicError, match="no port VNB"):
        M.run(lef.magic_script(gds, cells, tmp_path.resolve()), tmp_path, "lef")
