"""No cell of ours equals a kit cell in diff, poly and met1; a planted kit copy is caught."""
import klayout.db as kdb
import pytest

from etchsizer import cells as C
from etchsizer.signoff import kitxor
from etchsizer.layout import stick as L
from etchsizer import spec as S


@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_differs_from_every_kit_cell(func, build_dir):
    cell = C.get(func)
    gds = L.write_gds(cell, build_dir / "xor" / f"{cell.name}.gds")
    assert kitxor.equal_kit_cells(gds, cell.name) == []


@pytest.mark.parametrize("kit_cell", ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4"])
def test_renamed_kit_copy_is_caught(kit_cell, build_dir):
    kit = kdb.Layout()
    kit.read(str(S.kit()["kit_gds"]))
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    target = copy.create_cell("es_sc_hd__stolen")
    target.copy_tree(kit.cell(kit_cell))
    path = build_dir / "xor" / f"stolen_{kit_cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    copy.write(str(path))
    assert kit_cell in kitxor.equal_kit_cells(path, "es_sc_hd__stolen")
