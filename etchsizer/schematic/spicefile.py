"""Reading SPICE netlists written by Hdl21, Magic or the kit: the one `.subckt` port reader."""
from __future__ import annotations

from pathlib import Path

from .. import spec as S


class SpiceFileError(S.EtchError, ValueError):
    """The netlist lacks the asked-for subcircuit."""


def subckt_header(path: Path, name: str | None = None) -> tuple[str, list[str]]:
    """(name, ports) of the first `.subckt` line, or of the one named (case-insensitive, as
    SPICE is), with `+` continuation lines joined and comment lines between them skipped."""
    lines = Path(path).read_text().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        if name is not None and words[1].lower() != name.lower():
            continue
        tokens = words[2:]
        for more in lines[i + 1:]:
            stripped = more.lstrip()
            if stripped.startswith("*"):
                continue
            if not stripped.startswith("+"):
                break
            tokens += stripped[1:].split()
        return words[1], [t for t in tokens if "=" not in t]
    raise SpiceFileError(f"{path} has no .subckt {name or ''}".rstrip())


def subckt_ports(path: Path, name: str) -> list[str]:
    return subckt_header(path, name)[1]
