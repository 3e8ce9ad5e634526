"""Internal power follows the kit's convention, read from the kit's own Liberty files.

rise_power and fall_power are each output edge's VPWR energy minus C V^2 / 2 (etchsizer.views.liberty),
so at the heaviest load of an output's table rise_power is near +C V^2 / 2 and fall_power near
-C V^2 / 2: negative, since a falling output draws almost nothing from VPWR. The kit's tables show
the same (inv_1 fall_power -0.294 pJ at 0.181 pF at tt). Both are held to that within
`liberty.power_convention` of C V^2 / 2, at every slew row and spec corner: the kit cells ours are
compared with, and every output table of ours. Beside them the kit's tables with the subtraction
undone (each edge's energy alone, as a split per supply would give it) must fail, and the band's edges
are tested on each side."""
import functools
import re

import pytest

from etchsizer import spec as S
from etchsizer.block import config as B
from etchsizer.views import liberty as Lb

KIT_CELLS = [f"{S.kit()['kit_lib']}__{c}" for c in ("inv_1", "inv_4", "dlxtp_1", "dlxtn_1")]
CORNERS = list(S.spec()["corners"])
BAND = S.spec()["liberty"]["power_convention"]


def cell_group(text: str, name: str) -> str:
    """The text of `cell (name) { ... }` in a Liberty file, braces matched."""
    start = re.search(rf'\n\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text)
    assert start, f"no cell {name}"
    depth = 0
    for k in range(text.index("{", start.end()), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[start.start():k + 1]
    raise AssertionError(f"cell {name} is not closed")


@functools.lru_cache(maxsize=None)
def kit_tables(corner: str) -> dict:
    """The kit cells' tables, from the library's header (templates) and their own cell groups."""
    text = B.kit_liberty(corner).read_text()
    head = text[:re.search(r"\n\s*cell\s*\(", text).start()]
    return Lb.tables(head + "".join(cell_group(text, c) for c in KIT_CELLS) + "\n}\n")


@functools.lru_cache(maxsize=None)
def our_tables(corner: str) -> dict:
    return Lb.tables(Lb.view_path(corner).read_text())


def heaviest_load(tables: dict, vdd: float) -> list[tuple]:
    """(cell, pin, arc, slew, rise, fall) of every output power table at its heaviest load, the
    energies in units of C V^2 / 2 of that load."""
    rows = []
    for (cell, pin, name), fall in tables.items():
        if not name.endswith("fall_power") or not fall.index_2:
            continue
        rise = tables[(cell, pin, name.replace("fall_power", "rise_power"))]
        half_cv2 = fall.index_2[-1] * vdd ** 2 / 2            # pF x V^2 = pJ
        rows += [(cell, pin, name, slew, r[-1] / half_cv2, f[-1] / half_cv2)
                 for slew, r, f in zip(fall.index_1, rise.values, fall.values)]
    return rows


def off_convention(rows: list[tuple]) -> list[str]:
    return [f"{cell} {pin} {name} slew {slew}: rise {r:.3f}, fall {f:.3f} of C V^2 / 2"
            for cell, pin, name, slew, r, f in rows if abs(r - 1) > BAND or abs(f + 1) > BAND]


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_tables_follow_the_convention(corner):
    rows = heaviest_load(kit_tables(corner), S.corner(corner)["vdd"])
    assert {r[0] for r in rows} == set(KIT_CELLS)
    assert all(f < 0 < r for *_, r, f in rows)
    assert off_convention(rows) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_our_tables_follow_the_kit_convention(corner):
    rows = heaviest_load(our_tables(corner), S.corner(corner)["vdd"])
    ours = {c for c, *_ in our_tables(corner)}
    assert {r[0] for r in rows} == ours and ours
    assert off_convention(rows) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_tables_without_the_subtraction_fail(corner):
    """Each edge's energy alone (C V^2 / 2 added back): fall near 0, rise near 2; every row fails."""
    rows = heaviest_load(kit_tables(corner), S.corner(corner)["vdd"])
    undone = [(*r[:4], r[4] + 1, r[5] + 1) for r in rows]
    assert len(off_convention(undone)) == len(rows)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("side", [-1, 1])
def test_band_edges(edge, side):
    """One edge 0.1 % of the band inside its edge passes, 0.1 % past it fails; the other edge on its mark."""
    for distance, ok in ((BAND * 0.999, True), (BAND * 1.001, False)):
        r, f = (1 + side * distance, -1.0) if edge == "rise" else (1.0, -1 + side * distance)
        assert (off_convention([("c", "Y", f"{edge}", 0.1, r, f)]) == []) is ok
