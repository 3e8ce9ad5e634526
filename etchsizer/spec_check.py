"""The rules spec.yaml's keys must keep, checked when the file is read, so that a wrong value is
named with its key and rule before any step draws or simulates with it (a negative device width
would otherwise surface as "no room for a contact" deep in the drawer).

Each rule is (key pattern, kind, what the key is); `*` stands for any one key, and the first rule
whose pattern matches a key decides it. A key a rule names without `*` must be present.
"""
from __future__ import annotations

import fnmatch
import math

NUMBER_KINDS = {
    "positive": "a positive number",
    "nonneg": "a number no less than 0",
    "fraction": "a number between 0 and 1 (both excluded)",
    "number": "a number",
    "length": "a positive length on the {grid} um grid",
    "coordinate": "a coordinate on the {grid} um grid",
    "grid_nonneg": "a length no less than 0 on the {grid} um grid",
    "percent": "a number above 0 and up to 100",
    "whole": "a whole number no less than 0",
}

RULES = (
    ("grid", "positive", "the manufacturing grid"),
    ("layers.*", "layer", "a GDS layer"),
    ("template.row_height", "length", "the row height"),
    ("template.site.width", "length", "the site width"),
    ("template.rail_met1.width", "length", "the met1 rail width"),
    ("template.rail_met1.VGND", "band", "the ground rail's met1 band"),
    ("template.rail_met1.VPWR", "band", "the power rail's met1 band"),
    ("template.rail_li1.*", "band", "a rail's li1 band"),
    ("template.nwell.x_overhang", "grid_nonneg", "the nwell overhang"),
    ("template.*.y", "band", "a template layer's band"),
    ("template.pin_grid.x0", "coordinate", "the pin grid's first x track"),
    ("template.pin_grid.y0", "coordinate", "the pin grid's first y track"),
    ("template.pin_grid.dx", "length", "the pin grid's x pitch"),
    ("template.pin_grid.dy", "length", "the pin grid's y pitch"),
    ("template.rail_mcon_pitch", "length", "the rail mcon pitch"),
    ("template.well_pin_half", "length", "the well pins' half side"),
    ("stick.ndiff_top", "coordinate", "the n diffusion's top"),
    ("stick.pdiff_bottom", "coordinate", "the p diffusion's bottom"),
    ("stick.gate_contact_y", "band", "the poly contact band"),
    ("stick.channel_li_y", "band", "the channel li1 band"),
    ("rules.*_area", "positive", "a minimum area of the drawing rules"),
    ("rules.*", "length", "a width, space, enclosure or margin of the drawing rules"),
    ("devices.length", "length", "the gate length"),
    ("devices.width_grid", "length", "the device width grid"),
    ("devices.nfet.w_min", "length", "the nfet's minimum width"),
    ("devices.nfet.special_below", "length", "the width below which an nfet extracts as the special model"),
    ("devices.nfet.model_w_min", "length", "the nfet model's smallest bin"),
    ("devices.pfet.w_min", "length", "the pfet's minimum width"),
    ("devices.nfet.model", "text", "the nfet's model name"),
    ("devices.nfet.special_model", "text", "the narrow nfet's model name"),
    ("devices.pfet.model", "text", "the pfet's model name"),
    ("corners.*.section", "text", "a corner's model section"),
    ("corners.*.temp", "number", "a corner's temperature"),
    ("corners.*.vdd", "positive", "a corner's supply"),
    ("corners.*.rc", "text", "a corner's RC rules"),
    ("characterisation.index_slew", "ascending", "the Liberty slew index"),
    ("characterisation.index_load", "ascending", "the Liberty load index"),
    ("characterisation.slew_lower", "fraction", "the lower slew threshold"),
    ("characterisation.slew_upper", "fraction", "the upper slew threshold"),
    ("characterisation.delay_threshold", "fraction", "the delay threshold"),
    ("characterisation.tran_step", "positive", "the transient step"),
    ("signoff.jobs", "count", "the concurrent tool runs"),
    ("liberty.jobs", "count", "the concurrent ngspice sessions"),
    ("signoff.kit_copy.fraction", "fraction", "the kit-copy fraction"),
    ("signoff.kit_copy.edge_tolerance", "grid_nonneg", "the kit-copy edge tolerance"),
    ("signoff.klayout_threads", "count", "KLayout's threads"),
    ("characterisation.fo4_fanout", "count", "the FO4 fanout"),
    ("characterisation.fo4_stages", "count", "the FO4 driver stages"),
    ("characterisation.fo4_load_stages", "count", "the FO4 load stages"),
    ("characterisation.fo4_half_period", "positive", "the FO4 bench's half period"),
    ("characterisation.fo4_settle", "fraction", "the FO4 bench's settling margin"),
    ("characterisation.indep_step", "positive", "the independent deck's step"),
    ("block.sdc.clock_period", "positive", "the block's clock period"),
    ("block.sdc.input_delay", "nonneg", "the block's input delay"),
    ("block.sdc.output_delay", "nonneg", "the block's output delay"),
    ("block.sdc.max_time_borrow", "nonneg", "the latches' time-borrow limit"),
    ("block.limits.*", "positive", "a block limit"),
    ("block.core_utilization", "percent", "the core utilisation"),
    ("block.place_density", "fraction", "the placement density"),
    ("block.gate_probe", "fraction", "the gate tests' probe"),
    ("block.seed", "whole", "the flow's seed"),
    ("views.verilog.vector_period", "positive", "the vector period"),
    ("views.verilog.rail_margin", "fraction", "the rail margin"),
    ("views.verilog.latch.corners", "corners", "the latch check's corners"),
    ("views.verilog.latch.hold", "positive", "the retention hold"),
    ("views.verilog.latch.step", "positive", "the retention step"),
    ("views.verilog.latch.gmin", "positive", "the retention deck's gmin"),
    ("views.verilog.latch.gmin_recheck", "fraction", "the retention verdict's gmin recheck factor"),
    ("liberty.settle", "positive", "the Liberty deck's settling time"),
    ("liberty.window", "positive", "the Liberty deck's window"),
    ("liberty.gmin", "positive", "the Liberty deck's gmin"),
    ("liberty.power_convention", "fraction", "the internal-power convention's band"),
    ("liberty.max_step", "positive", "the Liberty deck's largest step"),
    ("liberty.chgtol", "positive", "the Liberty deck's charge tolerance"),
    ("liberty.latch.window", "positive", "the latch deck's window"),
    ("liberty.latch.settle", "fraction", "the latch deck's settling margin"),
    ("liberty.latch.max_step", "positive", "the latch deck's largest step"),
    ("liberty.latch.gmin", "positive", "the latch deck's gmin"),
    ("liberty.latch.degrade", "fraction", "the push-out criterion"),
    ("liberty.latch.resolution", "positive", "the constraint searches' resolution"),
    ("liberty.latch.steps", "count", "the constraint searches' rounds"),
    ("le.fanouts", "ascending", "the chain bench's fanouts"),
    ("le.chain_drivers", "count", "the chain's drivers"),
    ("le.chain_loads", "count", "the chain's load groups"),
    ("le.source_edge", "positive", "the chain's source edge"),
    ("le.half_period", "positive", "the chain's half period"),
    ("le.linearity_rel", "fraction", "the linearity limit"),
    ("le.fo4_match_rel", "fraction", "the chain-vs-FO4 limit"),
    ("le.stage_per_fo4", "positive", "the best stage effort"),
    ("le.jobs", "count", "the fitting runs at once"),
    ("le.path.load", "positive", "the path check's load"),
    ("le.path.corners", "corners", "the path check's corners"),
    ("le.path.match.*", "fraction", "a path-check limit"),
    ("latch_report.corners", "corners", "the latch report's corners"),
    ("cse_bench.fanouts", "ascending", "the bench's fanouts"),
    ("cse_bench.window", "positive", "the bench's window"),
    ("cse_bench.sweep.points", "count", "the sweep's points"),
    ("cse_bench.refine", "count", "the sweep's refinement steps"),
    ("cse_bench.push_out", "fraction", "the bench's push-out criterion"),
    ("cse_bench.runaway", "positive", "the runaway Clk-Q limit"),
    ("cse_bench.max_step", "positive", "the bench's largest step"),
)

# The sections the code reads: each must be there, as a mapping of keys.
SECTIONS = ("kits", "cells", "library", "layers", "template", "stick", "rules", "devices", "corners",
            "characterisation", "block", "views", "liberty", "signoff", "le", "latch_report", "cse_bench", "faults")

# Tolerances anywhere in the spec: a negative one would pass nothing, or everything.
TOLERANCE_KEYS = ("rel", "abs", "abs_*", "*_abs", "*_tolerance", "tolerance")


def _flatten(data, prefix: str = "") -> dict:
    """{dotted key: value} of every leaf, lists kept whole."""
    if isinstance(data, dict):
        out = {}
        for k, v in data.items():
            out.update(_flatten(v, f"{prefix}{k}."))
        return out
    return {prefix[:-1]: data}


def _is_number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _on_grid(v: float, grid: float) -> bool:
    return abs(v / grid - round(v / grid)) < 1e-6


def _number_ok(kind: str, v, grid: float) -> bool:
    if not _is_number(v):
        return False
    return {"positive": v > 0, "nonneg": v >= 0, "fraction": 0 < v < 1, "number": True,
            "percent": 0 < v <= 100, "whole": isinstance(v, int) and v >= 0,
            "length": v > 0 and _on_grid(v, grid), "coordinate": _on_grid(v, grid),
            "grid_nonneg": v >= 0 and _on_grid(v, grid)}[kind]


def _check(kind: str, v, grid: float, corners=()) -> str | None:
    """None when v keeps the rule, else what the rule asks for."""
    if kind == "corners":
        ok = isinstance(v, list) and v and all(isinstance(c, str) and c in corners for c in v)
        return None if ok else f"a list of the spec's corners ({', '.join(corners)})"
    if kind in NUMBER_KINDS:
        return None if _number_ok(kind, v, grid) else NUMBER_KINDS[kind].format(grid=grid)
    if kind == "text":
        return None if isinstance(v, str) and v.strip() else "a name"
    if kind == "count":
        return None if isinstance(v, int) and not isinstance(v, bool) and v >= 1 else "a whole number of at least 1"
    if kind == "layer":
        ok = isinstance(v, list) and len(v) == 2 and all(isinstance(x, int) and not isinstance(x, bool)
                                                          and 0 <= x <= 65535 for x in v)
        return None if ok else "[layer, datatype], two whole numbers from 0 to 65535"
    if kind == "band":
        ok = (isinstance(v, list) and len(v) == 2 and all(_number_ok("coordinate", x, grid) for x in v)
              and v[0] < v[1])
        return None if ok else f"[low, high] with low < high, both on the {grid} um grid"
    if kind == "ascending":
        ok = (isinstance(v, list) and v and all(_number_ok("positive", x, grid) for x in v)
              and all(a < b for a, b in zip(v, v[1:])))
        return None if ok else "a list of positive numbers, each larger than the one before"
    raise ValueError(f"unknown rule kind {kind}")


def problems(data) -> list[str]:
    """Every key outside its rule, as 'key is value: what it is must be ...' (empty when all hold)."""
    if not isinstance(data, dict):
        return ["the file does not hold a mapping of keys"]
    missing = [f"{k} is {'missing' if k not in data else repr(data[k])}: the section must be a mapping of keys"
               for k in SECTIONS if not isinstance(data.get(k), dict)]
    if missing:
        return missing
    flat = _flatten(data)
    grid = flat.get("grid")
    if not _number_ok("positive", grid, 1.0):
        return [f"grid is {grid!r}: the manufacturing grid must be a positive number"]
    out = []
    for pattern, _, what in RULES:
        if "*" not in pattern and pattern not in flat:
            out.append(f"{pattern} is missing: {what} must be given")
    for key, value in flat.items():
        rule = next(((kind, what) for pattern, kind, what in RULES if fnmatch.fnmatchcase(key, pattern)), None)
        leaf = key.rsplit(".", 1)[-1]
        if rule is None and any(fnmatch.fnmatchcase(leaf, t) for t in TOLERANCE_KEYS):
            rule = ("nonneg", f"a tolerance ({leaf})")
        if rule is None:
            continue
        wanted = _check(rule[0], value, grid, tuple(data["corners"]))
        if wanted:
            out.append(f"{key} is {value!r}: {rule[1]} must be {wanted}")
    return out
