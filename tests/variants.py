"""Library cells at other widths than the engine seeds, for tests of width handling."""
from etchsizer import cells as C
from etchsizer.cells.inv import inverter


def inv_at(wn: float | None = None, wp: float | None = None):
    """inv_1 with its n and/or p finger width replaced (the other as the library draws it)."""
    base = C.get("inv_1")
    return inverter(wn if wn is not None else base.device("MN").w,
                    wp if wp is not None else base.device("MP").w, func="inv_1")
