"""The library's cells, each a function from sizes to a `Cell` record."""
from .inv import inv
from .latch import lat

CATALOGUE = {
    "inv_1": lambda: inv(drive=1),
    "inv_4": lambda: inv(drive=4),
    "lat_p_1": lambda: lat(active=1),
    "lat_n_1": lambda: lat(active=0),
}


def get(func: str):
    if func not in CATALOGUE:
        raise KeyError(f"no cell '{func}'; the library has {sorted(CATALOGUE)}")
    return CATALOGUE[func]().validate()


def all_cells():
    return [get(f) for f in CATALOGUE]


def timed_cells():
    """The cells with a Liberty view, an OpenSTA check and a place in the routed block: every one."""
    return all_cells()


def combinational_cells():
    """The cells of one input and one output whose Liberty arc is a combinational table."""
    return [c for c in all_cells() if not c.sequential]
