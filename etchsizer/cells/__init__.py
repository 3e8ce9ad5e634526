"""The library's cells, each a function from sizes to a `Cell` record."""
from .inv import inv

CATALOGUE = {
    "inv_1": lambda: inv(drive=1),
    "inv_4": lambda: inv(drive=4),
}


def get(func: str):
    if func not in CATALOGUE:
        raise KeyError(f"no cell '{func}'; the library has {sorted(CATALOGUE)}")
    return CATALOGUE[func]().validate()


def all_cells():
    return [get(f) for f in CATALOGUE]
