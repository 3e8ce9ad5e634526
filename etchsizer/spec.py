"""The one spec file, read once; kit, tool and environment lookups; the build folder; the
error types every step reports as one line."""
from __future__ import annotations

import functools
import os
import shutil
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parent.parent
SPEC_FILE = REPO / "spec.yaml"


class EtchError(Exception):
    """Base of every error a step reports as one line (the command line prints it, no traceback)."""


class SpecError(EtchError, ValueError):
    """Bad input named by the user: unknown kit, illegal width, off-grid value."""


class SetupError(EtchError):
    """The machine lacks what a step needs: the kit, a tool on PATH, an environment variable."""


@functools.lru_cache(maxsize=None)
def load(path: str | os.PathLike = SPEC_FILE) -> dict:
    """The spec file read and checked (etchsizer.spec_check): a YAML error or a key outside its
    rule is a SpecError naming the file, the line or key, and the rule."""
    from . import spec_check
    try:
        with open(path) as f:
            data = yaml.safe_load(f)
    except yaml.YAMLError as err:
        mark = getattr(err, "problem_mark", None)
        where = f" line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        what = getattr(err, "problem", None) or str(err).splitlines()[0]
        raise SpecError(f"{Path(path).name}:{where}: not valid YAML: {what}") from None
    problems = spec_check.problems(data)
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise SpecError(f"{Path(path).name}: {problems[0]}{more}")
    return data


def spec() -> dict:
    return load(str(SPEC_FILE))


def kit_name() -> str:
    return os.environ.get("ES_KIT", os.environ.get("PDK", "sky130A"))


def env_dir(var: str) -> Path:
    """A folder named by an environment variable; unset, empty or missing is a SetupError naming it."""
    value = os.environ.get(var)
    if value is None:
        raise SetupError(f"${var} is not set")
    if not value.strip():
        raise SetupError(f"${var} is empty")
    path = Path(value)
    if not path.is_dir():
        raise SetupError(f"${var} is {value}, which is not a folder")
    return path


def require_tool(name: str) -> str:
    """Full path of a program on PATH, or a SetupError naming it."""
    found = shutil.which(name)
    if not found:
        raise SetupError(f"the tool '{name}' is not installed or not on PATH")
    return found


def build_dir() -> Path:
    """Where every output goes: $ES_BUILD (the Makefile's BUILD), else build/ in the repository."""
    value = os.environ.get("ES_BUILD", "").strip()
    return Path(value).resolve() if value else REPO / "build"


def out_dir(argv: list, default: str) -> Path:
    """A step's output folder: its first argument, else <build>/<default>; absolute, because the
    tools run with their working directory in subfolders."""
    return (Path(argv[0]) if argv else build_dir() / default).resolve()


def kit_entry(name: str | None = None) -> dict:
    """The spec's entry of the kit (default $ES_KIT, else $PDK, else sky130A), unresolved; an
    unknown kit fails loudly, also for steps that never open the kit's files."""
    name = name or kit_name()
    kits = spec()["kits"]
    if name not in kits:
        raise SpecError(f"unknown process kit '{name}'; this spec knows {sorted(kits)}")
    return dict(kits[name])


def kit(name: str | None = None) -> dict:
    """Kit entry with every path resolved under $PDK_ROOT/<kit>; unknown kits fail loudly."""
    name = name or kit_name()
    entry = kit_entry(name)
    root_env = entry.pop("root_env")
    try:
        base = env_dir(root_env) / name
    except SetupError as err:
        raise SetupError(f"{err}, so kit '{name}' cannot be found") from None
    if not base.is_dir():
        raise SetupError(f"kit '{name}' is not installed at {base}")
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
