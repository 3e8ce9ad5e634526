"""Project rules: the rules the drawer draws to that neither kit deck checks, on the same flattened
placement contexts as Magic and KLayout (gdstk booleans, one more DRC tool beside them).

    licon.15        npc encloses every poly contact by npc_licon_enclosure (Magic ignores drawn npc and
                    makes its own; the kit's KLayout deck checks npc around poly contacts inside
                    areaid:core only, licon.6)
    nsd.5a, psd.5a  nsdm / psdm enclose n / p diffusion by implant_diff_enclosure (Magic's full style uses
                    the implants only to type the diffusion; the KLayout decks have no such rule)

Each rule is a dilation by its value less the covering layer: what is left is the violation. Shapes are
on the 5 nm grid and the dilation of a rectilinear shape by a mitred offset is exact there, so a shape at
the rule leaves nothing and one a grid step short leaves a sliver.
"""
from __future__ import annotations

import time
from pathlib import Path

import gdstk

from .. import spec as S

# rule -> (spec rules key of its value, inner shapes, covering layer)
RULES = {
    "licon.15": ("npc_licon_enclosure", "poly_licon", "npc"),
    "nsd.5a": ("implant_diff_enclosure", "ndiff", "nsdm"),
    "psd.5a": ("implant_diff_enclosure", "pdiff", "psdm"),
}


def _layers(cell: gdstk.Cell) -> dict:
    by_layer = {}
    for p in cell.polygons:
        by_layer.setdefault((p.layer, p.datatype), []).append(p)
    return lambda name: by_layer.get(tuple(S.layer(name)), [])


def _inner(get, what: str) -> list:
    diff, nwell = get("diff"), get("nwell")
    if what == "poly_licon":       # a licon on poly away from diffusion and taps
        on_poly = gdstk.boolean(get("licon"), get("poly"), "and")
        return gdstk.boolean(on_poly, diff + get("tap"), "not")
    if what == "ndiff":
        return gdstk.boolean(diff, nwell, "not")
    return gdstk.boolean(diff, nwell, "and")


def violations(cell: gdstk.Cell) -> dict:
    """rule -> polygons where the flattened cell breaks it."""
    get, ru = _layers(cell), S.spec()["rules"]
    out = {}
    for rule, (key, what, cover) in RULES.items():
        inner = _inner(get, what)
        if not inner:
            continue
        grown = gdstk.offset(inner, ru[key], join="miter", use_union=False)
        bad = gdstk.boolean(grown, get(cover), "not")
        if bad:
            out[rule] = bad
    return out


def rules_drc(gds: Path, top: str, ours: list[str], workdir: Path, context: str):
    """The project rules on the flattened context, as a DrcResult of tool 'rules'."""
    from .drc import DrcError, DrcResult
    t0 = time.monotonic()
    cells = {c.name: c for c in gdstk.read_gds(str(gds)).cells}
    if top not in cells:
        raise DrcError(f"{gds} has no cell {top}")
    flat = cells[top].copy(f"{top}_flat").flatten()
    found = violations(flat)
    reasons = {rule: len(polys) for rule, polys in found.items()}
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "rules.txt"
    report.write_text("".join(f"{rule} {p.bounding_box()}\n" for rule, polys in found.items() for p in polys))
    return DrcResult("rules", "+".join(ours), context, sum(reasons.values()), reasons,
                     time.monotonic() - t0, report)
