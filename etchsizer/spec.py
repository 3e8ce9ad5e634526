"""The one spec file, read once; kit lookup; checks on user-given numbers."""
from __future__ import annotations

import functools
import os
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec.yaml"


class SpecError(ValueError):
    """Bad input named by the user: unknown kit, illegal width, off-grid value."""


@functools.lru_cache(maxsize=None)
def load(path: str | os.PathLike = SPEC_FILE) -> dict:
    with open(path) as f:
        return yaml.safe_load(f)


def spec() -> dict:
    return load(str(SPEC_FILE))


def kit_name() -> str:
    return os.environ.get("ES_KIT", os.environ.get("PDK", "sky130A"))


def kit(name: str | None = None) -> dict:
    """Kit entry with every path resolved under $PDK_ROOT/<kit>; unknown kits fail loudly."""
    name = name or kit_name()
    kits = spec()["kits"]
    if name not in kits:
        raise SpecError(f"nokit: unknown process kit '{name}'; this spec knows {sorted(kits)}")
    entry = dict(kits[name])
    root_env = entry.pop("root_env")
    if root_env not in os.environ:
        raise SpecError(f"nokit: ${root_env} is not set, so kit '{name}' cannot be found")
    base = Path(os.environ[root_env]) / name
    if not base.is_dir():
        raise SpecError(f"nokit: kit '{name}' is not installed at {base}")
    resolved = {"name": name, "root": base}
    for key, val in entry.items():
        if isinstance(val, str) and "/" in val and "{" not in val:
            resolved[key] = base / val
        elif isinstance(val, str) and "{" in val:
            resolved[key] = str(base / val)       # a template, e.g. rc_rules.format(rc="nom")
        else:
            resolved[key] = val
    return resolved


def corner(name: str) -> dict:
    corners = spec()["corners"]
    if name not in corners:
        raise SpecError(f"unknown corner '{name}'; the spec has {sorted(corners)}")
    return {"name": name, **corners[name]}


def on_grid(value: float, grid: float | None = None) -> bool:
    grid = grid or spec()["grid"]
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def snap(value: float, grid: float | None = None) -> float:
    grid = grid or spec()["grid"]
    return round(round(value / grid) * grid, 6)


def layer(name: str) -> tuple[int, int]:
    return tuple(spec()["layers"][name])


def cell_name(func: str) -> str:
    return spec()["library"]["cell_prefix"] + func
