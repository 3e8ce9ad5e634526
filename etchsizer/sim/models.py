"""A trimmed copy of the kit's combined model library: only the FETs our cells use.

ngspice spends about 4 s reading the whole combined library for every run; the cells only
ever instantiate a handful of FET subcircuits. This module follows the kit's `.lib` sections
and `.include` files, keeps the options, the FET subcircuits named in the spec and every
`.param` / `.model` they reach (transitively), and writes that text once, outside the
repository, as a library with one section per corner of the spec. tests/test_models.py proves
that a deck gives the same numbers against it as against the kit's own file.

    python -m etchsizer models     # build if missing, print the path
"""
from __future__ import annotations

import functools
import hashlib
import os
import threading
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec as S

FILE_NAME = "sky130_trim.lib.spice"

_IDENT = re.compile(r"(?<![\w.])[a-z_][a-z0-9_]*")
_ASSIGN = re.compile(r"([a-z_][\w.]*)\s*=(?!=)")
_BIN_SUFFIX = re.compile(r"\.\d+$")


class ModelTrimError(S.EtchError, RuntimeError):
    """The kit's library holds something the trimmer does not know how to keep safely."""


# ---------------------------------------------------------------- reading the kit's text

def _strip_comment(line: str) -> str:
    """Drop a full-line comment or an inline one (';' or ' $'), as ngspice does."""
    if line.lstrip().startswith("*"):
        return ""
    cut = len(line)
    for mark in (";", " $", "\t$"):
        pos = line.find(mark)
        if pos >= 0:
            cut = min(cut, pos)
    return line[:cut].rstrip()


def _include_target(line: str, here: Path) -> Path:
    name = line.split(None, 1)[1].strip().strip("'\"")
    return (here.parent / name).resolve()


def _file_lines(path: Path, seen: tuple = ()):
    """Lines of a model file with its .include files expanded in place."""
    if path in seen:
        raise ModelTrimError(f"{path} includes itself")
    for raw in path.read_text(errors="replace").splitlines():
        line = _strip_comment(raw)
        head = line.split(None, 1)[0].lower() if line.strip() else ""
        if head in (".include", ".inc"):
            yield from _file_lines(_include_target(line, path), seen + (path,))
        elif head == ".lib" and len(line.split()) == 3:
            _, name, section = line.split()
            yield from _section_lines(_include_target(f".lib {name}", path), section)
        elif head:
            yield line


def _section_lines(lib: Path, section: str):
    """Lines of one `.lib <section>` ... `.endl` of a library file, includes expanded."""
    inside = False
    found = False
    for raw in lib.read_text(errors="replace").splitlines():
        line = _strip_comment(raw)
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1].lower() == section.lower():
            inside = found = True
        elif head == ".endl" and inside:
            inside = False
        elif inside and head in (".include", ".inc"):
            yield from _file_lines(_include_target(line, lib), (lib,))
        elif inside and head == ".lib" and len(words) == 3:
            yield from _section_lines(_include_target(f".lib {words[1]}", lib), words[2])
        elif inside:
            yield line
    if not found:
        raise ModelTrimError(f"{lib} has no section '{section}'")


def _statements(lines):
    """Join '+' continuation lines: each statement is the list of its physical lines."""
    stmt: list[str] = []
    for line in lines:
        if line.lstrip().startswith("+"):
            if not stmt:
                raise ModelTrimError(f"continuation line with nothing to continue: {line!r}")
            stmt.append(line)
            continue
        if stmt:
            yield stmt
        stmt = [line]
    if stmt:
        yield stmt


def _joined(stmt: list[str]) -> str:
    return " ".join(part.lstrip().lstrip("+") for part in stmt).lower()


# ---------------------------------------------------------------- the pieces and what they use

@dataclass
class Piece:
    """A unit that is kept or dropped whole: a subckt, a model, one param, or an option."""
    kind: str            # subckt | model | param | option
    name: str
    text: str
    uses: set = field(default_factory=set)


def _uses(text: str) -> set:
    return set(_IDENT.findall(text))


def _param_assignments(body: str):
    """Split `a = 1 b = {a*2} c = 'x y'` into (name, expression) at bracket depth 0."""
    depth, quote, starts = 0, None, []
    # Positions of assignments that sit outside braces, parentheses and quotes.
    level = []
    for ch in body:
        level.append(depth if quote is None else 1)
        if quote:
            if ch == quote:
                quote = None
        elif ch in "'\"":
            quote = ch
        elif ch in "{(":
            depth += 1
        elif ch in "})":
            depth -= 1
    for match in _ASSIGN.finditer(body):
        start = match.start()
        before = body[start - 1] if start else " "
        if level[start] == 0 and not (before.isalnum() or before in "_."):
            starts.append(match)
    if not starts and body.strip():
        raise ModelTrimError(f"cannot read .param body: {body[:80]!r}")
    for i, match in enumerate(starts):
        end = starts[i + 1].start() if i + 1 < len(starts) else len(body)
        yield match.group(1), body[match.end():end].strip()


def _pieces(lines) -> list[Piece]:
    pieces: list[Piece] = []
    block: list[list[str]] = []
    for stmt in _statements(lines):
        text = _joined(stmt)
        head = text.split(None, 1)[0]
        if block:
            block.append(stmt)
            if head == ".ends":
                body = "\n".join(line for s in block for line in s)
                name = _joined(block[0]).split()[1]
                pieces.append(Piece("subckt", name, body, _uses(_joined(sum(block, [])))))
                block = []
            elif head == ".subckt":
                raise ModelTrimError("nested .subckt in the model library")
            continue
        if head == ".subckt":
            block = [stmt]
        elif head == ".model":
            name = text.split()[1]
            pieces.append(Piece("model", _BIN_SUFFIX.sub("", name), "\n".join(stmt), _uses(text)))
        elif head == ".param":
            for name, expr in _param_assignments(text[len(".param"):]):
                pieces.append(Piece("param", name, f".param {name} = {expr}", _uses(expr)))
        elif head in (".option", ".options"):
            pieces.append(Piece("option", head, "\n".join(stmt)))
        else:
            raise ModelTrimError(f"model library statement the trimmer does not handle: {text[:80]!r}")
    if block:
        raise ModelTrimError(f"unterminated .subckt {_joined(block[0]).split()[1]}")
    return pieces


def trim(pieces: list[Piece], devices) -> list[Piece]:
    """Options plus every piece the named devices reach, in the kit's order."""
    by_name: dict[str, list[int]] = {}
    for i, piece in enumerate(pieces):
        if piece.kind != "option":
            by_name.setdefault(piece.name, []).append(i)
    missing = [d for d in devices if d.lower() not in by_name]
    if missing:
        raise ModelTrimError(f"the kit's library defines no {missing}")
    keep = {i for i, p in enumerate(pieces) if p.kind == "option"}
    todo = [d.lower() for d in devices]
    reached = set(todo)
    while todo:
        for i in by_name.get(todo.pop(), ()):
            if i in keep:
                continue
            keep.add(i)
            for name in pieces[i].uses - reached:
                if name in by_name:
                    reached.add(name)
                    todo.append(name)
    return [pieces[i] for i in sorted(keep)]


# ---------------------------------------------------------------- the cached library

def devices() -> list[str]:
    """Every FET model name the spec lets a cell or an extraction use."""
    devs = S.spec()["devices"]
    names = [devs["nfet"]["model"], devs["nfet"]["special_model"], devs["pfet"]["model"],
             *devs["pfet"]["options"].values()]
    return list(dict.fromkeys(names))


def sections() -> list[str]:
    return list(dict.fromkeys(c["section"] for c in S.spec()["corners"].values()))


def full_library(corner_name: str, kit: str | None = None) -> tuple[Path, str]:
    """The kit's own combined library and the corner's section (the untrimmed reference)."""
    return S.kit(kit)["models"], S.corner(corner_name)["section"]


def cache_root() -> Path:
    base = os.environ.get("ES_CACHE") or str(Path(os.environ.get("TMPDIR", "/tmp")) / "etchsizer")
    return Path(base) / "models"


@functools.lru_cache(maxsize=None)
def _key(kit_lib: Path) -> str:
    digest = hashlib.sha256()
    digest.update(str(kit_lib).encode())
    digest.update(kit_lib.read_bytes())
    digest.update(repr((devices(), sections())).encode())
    digest.update(Path(__file__).read_bytes())      # a change of the trimmer rebuilds
    return digest.hexdigest()[:16]


def render(kit_lib: Path) -> str:
    out = [f"* Trimmed from {kit_lib} by etchsizer.sim.models; do not edit.",
           f"* Devices: {' '.join(devices())}"]
    for section in sections():
        kept = trim(_pieces(_section_lines(kit_lib, section)), devices())
        out += [f".lib {section}", *(p.text for p in kept), f".endl {section}", ""]
    return "\n".join(out)


def build(kit: str | None = None) -> Path:
    """Path of the trimmed library for this kit and spec, written first if missing."""
    kit_lib = S.kit(kit)["models"]
    path = cache_root() / _key(kit_lib) / FILE_NAME
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")   # threads share a pid
        tmp.write_text(render(kit_lib))
        os.replace(tmp, path)                       # atomic: parallel builders agree
    return path


def library(corner_name: str, kit: str | None = None) -> tuple[Path, str]:
    """(trimmed library path, section) for a corner of the spec."""
    section = S.corner(corner_name)["section"]
    return build(kit), section


def main(argv=None) -> int:
    print(build())
    return 0
