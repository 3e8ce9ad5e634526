"""Plain-text geometry digest of a drawn cell: the regression reference the tests regenerate.

One line per shape, sorted, in nm integers, so a diff shows exactly what moved.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec as S
from . import stick as L

CASES = S.REPO / "tests" / "cases" / "geometry"


def digest(cell) -> str:
    d = L.draw(cell)
    nm = lambda v: int(round(v * 1000))
    lines = [f"{r.layer} {nm(r.x0)} {nm(r.y0)} {nm(r.x1)} {nm(r.y1)} {r.net or '-'}" for r in d.rects]
    lines += [f"label {lay} {text} {nm(x)} {nm(y)}" for lay, text, x, y in d.labels]
    return f"# {cell.name} width {nm(d.width)} nm\n" + "\n".join(sorted(lines)) + "\n"


def reference(cell) -> Path:
    return CASES / f"{cell.name}.txt"


def main(argv=None) -> int:
    """Rewrite the committed geometry references after an intended layout change."""
    from .. import cells as C
    for c in C.all_cells():
        reference(c).write_text(digest(c))
        print(reference(c))
    return 0
