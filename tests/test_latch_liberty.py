"""The latches' Liberty groups (lat_p_1, lat_n_1) in the committed files: their structure at every
corner against the spec and the cell records, one clock-to-Q arc of each re-simulated with the
characteriser's own deck at a point off the table's index, and `compare`'s tolerance on constraint
tables. The committed-vs-regenerated check of every latch figure is tests/test_liberty.py's (one
regeneration per session, conftest `liberty_regenerated`); nothing here characterises a latch.

Expected values come from spec.yaml and the cell's `Latch` record (data and enable pins, the
enable's active level), never from the writer (etchsizer.views.sequential.cell_group). The files
are read with the Liberty parser itself, so a check sees what a timer reads.
"""
import math
import re
from unittest import mock

import pytest
from liberty.parser import parse_liberty

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import ngspice as sim          # within(): the one tolerance rule
from etchsizer.views import liberty as Lb
from etchsizer.views import sequential as Sq

CORNERS = sorted(S.spec()["corners"])
LATCHES = sorted(c.func for c in C.all_cells() if c.sequential)
CH = S.spec()["characterisation"]
LT = S.spec()["liberty"]["latch"]
TRANSITIONS = ("rise_transition", "fall_transition")
CAP_KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")
EXACT = 1e-9            # a number the file prints from the spec's own (indexes, limits, percentages):
                        # equal but for the float's last bits


# --------------------------------------------------------------------------- what the spec and the record give
def latch_of(func: str):
    return C.get(func).latch


def drive(func: str) -> int:
    return int(func.rsplit("_", 1)[1])


def opening(latch) -> str:
    """The enable's edge that makes the latch transparent: GATE rising (active 1), GATE_N falling."""
    return "rising" if latch.active else "falling"


def closing(latch) -> str:
    return "falling" if latch.active else "rising"


def enable_expression(latch) -> str:
    return latch.enable if latch.active else f"!{latch.enable}"


def pulse_table(latch) -> str:
    """The min pulse width table names the active pulse's leading edge: GATE high (rise),
    GATE_N low (fall)."""
    return "rise_constraint" if latch.active else "fall_constraint"


def leakage_states(latch) -> set:
    """The six `when` conditions, each as a set of literals: transparent with Q = D, and opaque
    with each stored Q against each D."""
    lit = lambda pin, v: pin if v else f"!{pin}"
    en = lambda transparent: lit(latch.enable, latch.active if transparent else 1 - latch.active)
    out = {frozenset((lit(latch.data, d), en(True), lit(latch.output, d))) for d in (0, 1)}
    out |= {frozenset((lit(latch.data, d), en(False), lit(latch.output, q))) for d in (0, 1) for q in (0, 1)}
    return out


def constraint_slews() -> list:
    return [CH["index_slew"][i] for i in LT["constraint"]["slew_indexes"]]


def loads(func: str) -> list:
    return [c * drive(func) for c in CH["index_load"]]


def same(got, want) -> bool:
    return got is not None and len(got) == len(want) and all(
        math.isclose(g, w, rel_tol=EXACT, abs_tol=0.0) for g, w in zip(got, want))


# --------------------------------------------------------------------------- reading the file
def name(x) -> str:
    return str(getattr(x, "value", x))


def cell_group(lib, func: str):
    found = [c for c in lib.get_groups("cell") if name(c.args[0]) == S.cell_name(func)]
    assert len(found) == 1, f"{len(found)} groups of {S.cell_name(func)}"
    return found[0]


def pin(cell, pin_name: str):
    found = [p for p in cell.get_groups("pin") if name(p.args[0]) == pin_name]
    return found[0] if len(found) == 1 else None


def attr(group, key: str):
    v = group[key] if group is not None else None
    return None if v is None else name(v) if not isinstance(v, (int, float)) else float(v)


def timings(p, related: str | None = None) -> list:
    groups = p.get_groups("timing") if p is not None else []
    return [t for t in groups if related is None or attr(t, "related_pin") == related]


def templates(lib) -> dict:
    return {name(t.args[0]): t for kind in ("lu_table_template", "power_lut_template") for t in lib.get_groups(kind)}


def axis(lib, table, key: str):
    """A table's index as a timer reads it: the table's own, else its template's."""
    for g in (table, templates(lib).get(name(table.args[0])) if table.args else None):
        if g is not None and g[key] is not None:
            return tuple(float(v) for v in g.get_array(key).ravel())
    return None


def values(table) -> list:
    return [[float(v) for v in row] for row in table.get_array("values")]


def all_tables(cell):
    """(pin, group, table) of every table in the cell's pins."""
    for p in cell.get_groups("pin"):
        for g in (*p.get_groups("timing"), *p.get_groups("internal_power")):
            for t in g.groups:
                yield p, g, t


def where(p, g, t) -> str:
    return f"{name(p.args[0])} {g.group_name}({attr(g, 'timing_type') or attr(g, 'related_pin')}) {t.group_name}"


# --------------------------------------------------------------------------- the checks (each: problems, [] when right)
def check_latch(lib, func) -> list:
    lt, cell = latch_of(func), cell_group(lib, func)
    groups = cell.get_groups("latch")
    if len(groups) != 1:
        return [f"{len(groups)} latch groups"]
    g = groups[0]
    out = []
    if attr(g, "data_in") != lt.data:
        out.append(f"latch data_in {attr(g, 'data_in')}, not {lt.data}")
    if attr(g, "enable") != enable_expression(lt):
        out.append(f"latch enable {attr(g, 'enable')}, not {enable_expression(lt)}")
    return out


def check_function(lib, func) -> list:
    """Q is the latch's state variable IQ (the latch group's first name), an output."""
    lt, cell = latch_of(func), cell_group(lib, func)
    q, g = pin(cell, lt.output), cell.get_groups("latch")
    state = [name(a) for a in g[0].args] if g else []
    out = [] if state == ["IQ", "IQ_N"] else [f"latch variables {state}"]
    if attr(q, "function") != "IQ" or (state and attr(q, "function") != state[0]):
        out.append(f"{lt.output} function {attr(q, 'function')}")
    if attr(q, "direction") != "output":
        out.append(f"{lt.output} direction {attr(q, 'direction')}")
    return out


def check_clock(lib, func) -> list:
    lt, cell = latch_of(func), cell_group(lib, func)
    want = {lt.enable: "true", lt.data: "false"}
    return [f"{p} clock {attr(pin(cell, p), 'clock')}, not {v}" for p, v in want.items()
            if attr(pin(cell, p), "clock") != v]


def _one_arc(lib, func, related: str, sense: str, timing_type: str) -> list:
    lt, cell = latch_of(func), cell_group(lib, func)
    arcs = timings(pin(cell, lt.output), related)
    if len(arcs) != 1:
        return [f"{len(arcs)} timing groups on {lt.output} related {related}"]
    got = (attr(arcs[0], "timing_sense"), attr(arcs[0], "timing_type"))
    return [] if got == (sense, timing_type) else [f"{related}->{lt.output} {got}, not {(sense, timing_type)}"]


def check_clock_to_q(lib, func) -> list:
    """The enable's arc to Q is on its opening edge; Q may rise or fall after it (non_unate)."""
    lt = latch_of(func)
    return _one_arc(lib, func, lt.enable, "non_unate", f"{opening(lt)}_edge")


def check_d_to_q(lib, func) -> list:
    lt = latch_of(func)
    return _one_arc(lib, func, lt.data, "positive_unate", "combinational")


def check_setup_hold(lib, func) -> list:
    """Setup and hold of D against the enable's closing edge, each with both D edges' tables."""
    lt, cell = latch_of(func), cell_group(lib, func)
    groups = timings(pin(cell, lt.data))
    want = {f"setup_{closing(lt)}", f"hold_{closing(lt)}"}
    got = sorted(attr(t, "timing_type") or "" for t in groups)
    out = [] if got == sorted(want) else [f"{lt.data} timing types {got}, not {sorted(want)}"]
    for t in groups:
        if attr(t, "related_pin") != lt.enable:
            out.append(f"{attr(t, 'timing_type')} related to {attr(t, 'related_pin')}, not {lt.enable}")
        tables = sorted(g.group_name for g in t.groups)
        if tables != sorted(Lb.CONSTRAINTS):
            out.append(f"{attr(t, 'timing_type')} tables {tables}")
    return out


def check_min_pulse_width(lib, func) -> list:
    lt, cell = latch_of(func), cell_group(lib, func)
    groups = timings(pin(cell, lt.enable))
    if len(groups) != 1:
        return [f"{len(groups)} timing groups on {lt.enable}"]
    t = groups[0]
    out = [] if (attr(t, "timing_type"), attr(t, "related_pin")) == ("min_pulse_width", lt.enable) else \
        [f"{lt.enable} timing {attr(t, 'timing_type')} related {attr(t, 'related_pin')}"]
    tables = [g.group_name for g in t.groups]
    if tables != [pulse_table(lt)]:
        out.append(f"min pulse width tables {tables}, not {[pulse_table(lt)]}")
    return out


def check_degrade(lib, func) -> list:
    """violation_delay_degrade_pct of every constraint group is the spec's push-out criterion."""
    lt, cell = latch_of(func), cell_group(lib, func)
    want = LT["degrade"] * 100
    groups = timings(pin(cell, lt.data)) + timings(pin(cell, lt.enable))
    out = [] if len(groups) == 3 else [f"{len(groups)} constraint groups"]
    for t in groups:
        v = attr(t, "violation_delay_degrade_pct")
        if v is None or not math.isclose(v, want, rel_tol=EXACT):
            out.append(f"{attr(t, 'timing_type')} violation_delay_degrade_pct {v}, not {want}")
    return out


def printed_half_unit(text: str) -> float:
    """Half a unit of a printed number's last digit: how far it may lie from the value printed."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 0.5 * 10.0 ** (int(exponent or 0) - decimals)


def leakage_numbers(text: str, func: str) -> tuple:
    """(cell_leakage_power, [each state's value]) of the cell as printed (strings)."""
    body = cell_text(text, func)
    total = re.search(r"cell_leakage_power : ([^;]+);", body).group(1)
    return total, re.findall(r"leakage_power \(\) \{\s*value : ([^;]+);", body)


def check_leakage(lib, func, text: str) -> list:
    """The six states by `when`, and cell_leakage_power their mean up to the printed digits."""
    lt, cell = latch_of(func), cell_group(lib, func)
    groups = cell.get_groups("leakage_power")
    got = [frozenset(attr(g, "when").split("&")) for g in groups]
    out = [] if len(got) == len(set(got)) and set(got) == leakage_states(lt) else \
        [f"leakage states {sorted('&'.join(sorted(w)) for w in got)}"]
    total, each = leakage_numbers(text, func)
    mean = sum(float(v) for v in each) / len(each)
    slack = printed_half_unit(total) + sum(printed_half_unit(v) for v in each) / len(each)
    if len(each) != len(groups) or abs(float(total) - mean) > slack:
        out.append(f"cell_leakage_power {total}, mean of the states {mean:.9g} (+-{slack:.3g})")
    return out


def check_constraint_index(lib, func) -> list:
    """Setup, hold and pulse tables, and their templates, over the spec's constraint slews: clock
    slews down index_1, D's across index_2 (setup and hold); the pulse table one row."""
    lt, cell = latch_of(func), cell_group(lib, func)
    cs, out = constraint_slews(), []
    groups = [(t, g) for p in (lt.data, lt.enable) for t in timings(pin(cell, p)) for g in t.groups]
    for t, g in groups:
        two = attr(t, "timing_type") != "min_pulse_width"
        what = f"{attr(t, 'timing_type')} {g.group_name}"
        template = templates(lib).get(name(g.args[0])) if g.args else None
        want_vars = ("related_pin_transition", "constrained_pin_transition" if two else None)
        if template is None or (attr(template, "variable_1"), attr(template, "variable_2")) != want_vars:
            out.append(f"{what}: template {name(g.args[0]) if g.args else None} variables")
        for key, want in (("index_1", cs), ("index_2", cs if two else None)):
            got = axis(lib, g, key)
            if (want is None and got is not None) or (want is not None and not same(got, want)):
                out.append(f"{what} {key} {got}, not {want}")
            if template is not None and want is not None and not same(axis(lib, template, key), want):
                out.append(f"{what}: template {key} {axis(lib, template, key)}, not {want}")
        shape = [len(r) for r in values(g)]
        if shape != ([len(cs)] * len(cs) if two else [len(cs)]):
            out.append(f"{what} values {shape}")
    return out


def check_table_index(lib, func) -> list:
    """Q's delay and power tables over the drive's index (input slew x its loads); the pins'
    internal power over the input slew alone."""
    lt, cell = latch_of(func), cell_group(lib, func)
    out = []
    for p, g, t in all_tables(cell):
        if name(p.args[0]) == lt.output:
            want = (CH["index_slew"], loads(func))
        elif g.group_name == "internal_power":
            want = (CH["index_slew"], None)
        else:
            continue                                   # constraints: check_constraint_index
        for key, w in zip(("index_1", "index_2"), want):
            got = axis(lib, t, key)
            if (w is None and got is not None) or (w is not None and not same(got, w)):
                out.append(f"{where(p, g, t)} {key} {got}, not {w}")
        shape = [len(r) for r in values(t)]
        if shape != ([len(want[1])] * len(want[0]) if want[1] else [len(want[0])]):
            out.append(f"{where(p, g, t)} values {shape}")
    return out


def check_max_capacitance(lib, func) -> list:
    lt, cell = latch_of(func), cell_group(lib, func)
    got, want = attr(pin(cell, lt.output), "max_capacitance"), max(loads(func))
    return [] if got is not None and math.isclose(got, want, rel_tol=EXACT) else [f"max_capacitance {got}, not {want}"]


def check_finite(lib, func) -> list:
    return [f"{where(p, g, t)} [{i}][{j}] = {v}" for p, g, t in all_tables(cell_group(lib, func))
            for i, row in enumerate(values(t)) for j, v in enumerate(row) if not math.isfinite(v)]


def check_positive(lib, func) -> list:
    """Transitions and pin capacitances are positive (delays, energies and constraints may not be)."""
    lt, cell = latch_of(func), cell_group(lib, func)
    out = [f"{where(p, g, t)} [{i}][{j}] = {v}" for p, g, t in all_tables(cell) if t.group_name in TRANSITIONS
           for i, row in enumerate(values(t)) for j, v in enumerate(row) if not v > 0]
    for p in (lt.data, lt.enable):
        out += [f"{p} {k} = {attr(pin(cell, p), k)}" for k in CAP_KEYS
                if attr(pin(cell, p), k) is None or not attr(pin(cell, p), k) > 0]
    return out


CHECKS = {"latch": check_latch, "function": check_function, "clock": check_clock,
          "clock_to_q": check_clock_to_q, "d_to_q": check_d_to_q, "setup_hold": check_setup_hold,
          "min_pulse_width": check_min_pulse_width, "degrade": check_degrade, "leakage": check_leakage,
          "constraint_index": check_constraint_index, "table_index": check_table_index,
          "max_capacitance": check_max_capacitance, "finite": check_finite, "positive": check_positive}


def run_check(check: str, text: str, func: str, lib=None) -> list:
    lib = lib if lib is not None else parse_liberty(text)
    return CHECKS[check](lib, func, text) if check == "leakage" else CHECKS[check](lib, func)


@pytest.fixture(scope="module")
def committed():
    return {k: Lb.view_path(k).read_text() for k in CORNERS}


@pytest.fixture(scope="module")
def parsed(committed):
    return {k: parse_liberty(t) for k, t in committed.items()}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("func", LATCHES)
@pytest.mark.parametrize("check", sorted(CHECKS))
def test_latch_group_structure(committed, parsed, check, func, corner):
    assert run_check(check, committed[corner], func, parsed[corner]) == []


# --------------------------------------------------------------------------- planted faults, one item each
def cell_text(text: str, func: str) -> str:
    start = text.index(f'cell ("{S.cell_name(func)}")')
    end = text.find("\n    cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def edit(text: str, func: str, anchors: tuple, pattern: str, change) -> str:
    """`text` with group 1 of the first match of `pattern` in `func`'s cell group, past each anchor
    in turn, replaced by change(old)."""
    at = text.index(f'cell ("{S.cell_name(func)}")')
    end = at + len(cell_text(text, func))
    for a in anchors:
        at = text.index(a, at) + len(a)
    m = re.compile(pattern).search(text, at)
    assert m and m.end() <= end, f"no {pattern} in {func} past {anchors}"
    return text[:m.start(1)] + change(m.group(1)) + text[m.end(1):]


NUM = r"([-\d.eE+]+)"
FIRST = rf'values\("{NUM},'
LAST_INDEX = r'index_{}\("[^"]*, ([-\d.eE+]+)"'
to = lambda new: (lambda old: new)
scale = lambda k: (lambda old: Lb.fmt(float(old) * k))
negate = lambda old: Lb.fmt(-float(old))
# (check, latch, what, anchors within the cell, pattern whose group 1 is edited, the edit)
PLANTS = [
    ("latch", "lat_p_1", "enable inverted", ("latch (",), r'enable : "([^"]+)"', to("!GATE")),
    ("latch", "lat_n_1", "enable not inverted", ("latch (",), r'enable : "([^"]+)"', to("GATE_N")),
    ("latch", "lat_n_1", "data_in the enable", ("latch (",), r'data_in : "([^"]+)"', to("GATE_N")),
    ("function", "lat_p_1", "Q is IQ_N", ('pin ("Q")',), r'function : "([^"]+)"', to("IQ_N")),
    ("function", "lat_n_1", "Q is D", ('pin ("Q")',), r'function : "([^"]+)"', to("D")),
    ("function", "lat_p_1", "state variable IQ named IQ_N", ("latch (",), r'"(IQ)"', to("IQ_N")),
    ("clock", "lat_p_1", "GATE not a clock", ('pin ("GATE")',), r"clock : (\w+);", to("false")),
    ("clock", "lat_n_1", "D a clock", ('pin ("D")',), r"clock : (\w+);", to("true")),
    ("clock_to_q", "lat_p_1", "closing edge", ('pin ("Q")', 'related_pin : "GATE"'), r"timing_type : (\w+);",
     to("falling_edge")),
    ("clock_to_q", "lat_n_1", "closing edge", ('pin ("Q")', 'related_pin : "GATE_N"'), r"timing_type : (\w+);",
     to("rising_edge")),
    ("clock_to_q", "lat_n_1", "positive_unate", ('pin ("Q")', 'related_pin : "GATE_N"'), r"timing_sense : (\w+);",
     to("positive_unate")),
    ("d_to_q", "lat_p_1", "negative_unate", ('pin ("Q")', 'related_pin : "D"'), r"timing_sense : (\w+);",
     to("negative_unate")),
    ("d_to_q", "lat_n_1", "an edge arc", ('pin ("Q")', 'related_pin : "D"'), r"timing_type : (\w+);",
     to("falling_edge")),
    ("setup_hold", "lat_p_1", "setup on the opening edge", ('pin ("D")',), r"timing_type : (setup_\w+);",
     to("setup_rising")),
    ("setup_hold", "lat_n_1", "hold on the opening edge", ('pin ("D")',), r"timing_type : (hold_\w+);",
     to("hold_falling")),
    ("setup_hold", "lat_p_1", "hold related to D", ('pin ("D")', "timing ()", "timing ()"), r'related_pin : "(\w+)"',
     to("D")),
    ("setup_hold", "lat_n_1", "setup without its fall table", ('pin ("D")', "setup_"), r"(fall)_constraint \(",
     to("rise")),
    ("min_pulse_width", "lat_p_1", "low pulse", ("min_pulse_width",), r"(rise)_constraint \(", to("fall")),
    ("min_pulse_width", "lat_n_1", "high pulse", ("min_pulse_width",), r"(fall)_constraint \(", to("rise")),
    ("min_pulse_width", "lat_n_1", "another timing type", ('pin ("GATE_N")',), r"timing_type : (\w+);",
     to("minimum_period")),
    ("degrade", "lat_p_1", "setup 0.1 % over", ("setup_",), rf"violation_delay_degrade_pct : {NUM};", scale(1.001)),
    ("degrade", "lat_n_1", "pulse 0.1 % under", ("min_pulse_width",), rf"violation_delay_degrade_pct : {NUM};",
     scale(0.999)),
    ("degrade", "lat_p_1", "hold as a fraction", ("hold_",), rf"violation_delay_degrade_pct : {NUM};",
     to(Lb.fmt(LT["degrade"]))),
    ("leakage", "lat_p_1", "a transparent state with Q != D", (), r'when : "([^"]+)"',
     lambda w: w.replace("&Q", "&!Q") if w.endswith("&Q") else w.replace("&!Q", "&Q")),
    ("leakage", "lat_n_1", "an opaque state written transparent (a state twice)", ("leakage_power ()",) * 3,
     r'when : "([^"]+)"', lambda w: w.replace("&GATE_N&", "&!GATE_N&")),
    ("leakage", "lat_n_1", "total is the first state's", (), rf"cell_leakage_power : {NUM};", None),
    ("constraint_index", "lat_p_1", "hold index_2 0.1 % over", ("hold_", "fall_constraint"), rf'index_2\("{NUM},',
     scale(1.001)),
    ("constraint_index", "lat_n_1", "setup index_1 0.1 % under", ("setup_",), rf'index_1\("{NUM},', scale(0.999)),
    ("constraint_index", "lat_p_1", "pulse over another slew", ("min_pulse_width",), LAST_INDEX.format(1),
     to(Lb.fmt(CH["index_slew"][-2]))),
    ("constraint_index", "lat_n_1", "setup table a row short", ("setup_", "rise_constraint"),
     r'values\("[^"]+", \\\s*"[^"]+"(, \\\s*"[^"]+")\)', to("")),
    ("table_index", "lat_n_1", "cell_fall load 0.1 % over", ('pin ("Q")', "cell_fall"), LAST_INDEX.format(2),
     scale(1.001)),
    ("table_index", "lat_p_1", "D pin power slew 0.1 % under", ('pin ("D")', "rise_power"), rf'index_1\("{NUM},',
     scale(0.999)),
    ("table_index", "lat_p_1", "Q power over inv_4's loads", ('pin ("Q")', "internal_power", "fall_power"),
     r'index_2\("([^"]+)"', to(", ".join(Lb.fmt(c * 4) for c in CH["index_load"]))),
    ("max_capacitance", "lat_p_1", "0.1 % over", (), rf"max_capacitance : {NUM};", scale(1.001)),
    ("max_capacitance", "lat_n_1", "0.1 % under", (), rf"max_capacitance : {NUM};", scale(0.999)),
    ("finite", "lat_n_1", "clock-to-Q nan", ('pin ("Q")', 'related_pin : "GATE_N"', "cell_rise"), FIRST, to("nan")),
    ("finite", "lat_p_1", "hold inf", ("hold_",), FIRST, to("inf")),
    ("finite", "lat_p_1", "pin power -inf", ('pin ("GATE")', "fall_power"), FIRST, to("-inf")),
    ("positive", "lat_p_1", "transition 0", ('pin ("Q")', "rise_transition"), FIRST, to("0")),
    ("positive", "lat_n_1", "transition negated", ('pin ("Q")', 'related_pin : "GATE_N"', "fall_transition"),
     FIRST, negate),
    ("positive", "lat_n_1", "enable capacitance 0", ('pin ("GATE_N")',), rf"rise_capacitance : {NUM};", to("0")),
    ("positive", "lat_p_1", "D capacitance negated", ('pin ("D")',), rf"capacitance : {NUM};", negate),
]


def planted(text: str, func: str, anchors: tuple, pattern: str, change) -> str:
    if change is None:                          # the first state's value in place of the mean
        change = to(leakage_numbers(text, func)[1][0])
    return edit(text, func, anchors, pattern, change)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
@pytest.mark.parametrize("check,func,what,anchors,pattern,change", PLANTS,
                         ids=[f"{p[0]}-{p[1]}-{p[2]}" for p in PLANTS])
def test_planted_fault_is_caught(committed, corner, check, func, what, anchors, pattern, change):
    """One item edited in one latch: that check names a problem there, and passes the other latch
    in the same edited file."""
    text = committed[corner]
    bad = planted(text, func, anchors, pattern, change)
    assert bad != text
    lib = parse_liberty(bad)
    assert run_check(check, bad, func, lib), f"{what}: not caught"
    other = next(f for f in LATCHES if f != func)
    assert run_check(check, bad, other, lib) == [], "the other latch fails too"


def test_every_check_has_a_planted_fault():
    assert {p[0] for p in PLANTS} == set(CHECKS)


def test_a_shared_template_off_the_spec_fails_both_latches(committed):
    text = committed["tt"]
    at = text.index(f'lu_table_template ("{name_of_template(text)}")')
    m = re.compile(rf'index_1\("{NUM},').search(text, at)
    bad = text[:m.start(1)] + Lb.fmt(float(m.group(1)) * 1.001) + text[m.end(1):]
    lib = parse_liberty(bad)
    for func in LATCHES:
        assert any("template index_1" in p for p in run_check("constraint_index", bad, func, lib)), func


def name_of_template(text: str) -> str:
    """The template the first setup table names."""
    return re.search(r'setup_\w+;[^}]*?rise_constraint \("(\w+)"\)', text).group(1)


@pytest.mark.parametrize("func", LATCHES)
@pytest.mark.parametrize("sign", [1, -1])
def test_cell_leakage_power_just_past_the_printed_digits(committed, func, sign):
    """cell_leakage_power lies within what the printed digits hold of the states' mean: a total 0.1 %
    past that slack fails, 0.1 % inside passes, above and below (the total printed with 16 digits,
    whose own half unit is counted in the slack)."""
    text = committed["ss"]
    _, each = leakage_numbers(text, func)
    mean = sum(float(v) for v in each) / len(each)
    states = sum(printed_half_unit(v) for v in each) / len(each)
    for past, fails in ((1.001, True), (0.999, False)):
        printed = f"{mean + sign * past * states:.15e}"
        printed = f"{mean + sign * past * (states + printed_half_unit(printed)):.15e}"
        bad = edit(text, func, (), rf"cell_leakage_power : {NUM};", to(printed))
        assert bool(run_check("leakage", bad, func)) is fails, (past, printed, mean)


@pytest.mark.parametrize("func", LATCHES)
def test_positive_gate_at_zero(committed, func):
    """A transition or capacitance of the smallest positive size passes; 0 and below fail."""
    lt = latch_of(func)
    text = committed["ff"]
    for anchors, pattern in ((('pin ("Q")', "fall_transition"), FIRST),
                             ((f'pin ("{lt.enable}")',), rf"fall_capacitance : {NUM};")):
        for value, fails in (("1e-300", False), ("0", True), ("-1e-300", True)):
            bad = edit(text, func, anchors, pattern, to(value))
            assert bool(run_check("positive", bad, func)) is fails, (anchors, value)


# --------------------------------------------------------------------------- compare's tolerance on constraints
def constraint_keys(entries: dict, func: str, timing_type: str) -> list:
    """Keys of `entries` (Lb.entries) that are values of the latch's tables under that timing type."""
    cell = f"cell({S.cell_name(func)})"
    return [k for k in entries if k[0] == cell and len(k) >= 6 and k[-3] == "values"
            and f"timing_type={timing_type}" in k[-5]]


CONSTRAINT_TYPES = [(f, t) for f in LATCHES for t in (f"setup_{closing(latch_of(f))}", f"hold_{closing(latch_of(f))}",
                                                      "min_pulse_width")]


@pytest.mark.parametrize("func,timing_type", CONSTRAINT_TYPES, ids=[f"{f}-{t}" for f, t in CONSTRAINT_TYPES])
def test_compare_tolerance_on_constraint_entries(committed, func, timing_type):
    """liberty_match on a constraint figure (a time: 1 %, or 0.5 ps when larger): 0.1 % past the
    limit fails and 0.1 % inside passes, above and below, at the entry's committed value and at
    values where the relative part and the absolute floor rule, of either sign; the problem names
    the entry."""
    tol = CH["liberty_match"]
    entries = Lb.entries(committed["tt"])
    keys = constraint_keys(entries, func, timing_type)
    assert keys and all(Lb.figure_kind(k) == "time" for k in keys)
    key = keys[len(keys) // 2]
    floor = tol["abs"]
    for ref in (entries[key], 10 * floor / tol["rel"], -10 * floor / tol["rel"], floor / tol["rel"] / 10,
                -floor / tol["rel"] / 10):
        limit = max(tol["rel"] * abs(ref), floor)
        for sign in (1, -1):
            for past, fails in ((1.001, True), (0.999, False)):
                a, b = dict(entries), dict(entries)
                a[key], b[key] = ref + sign * limit * past, ref
                problems = Lb.compare_entries(a, b)
                assert bool(problems) is fails, (ref, sign, past, problems)
                assert not fails or (len(problems) == 1 and Lb.show(key) in problems[0]), problems


# --------------------------------------------------------------------------- one arc re-simulated
# The clock-to-Q arc of each latch at a point off its table's index (between the 2nd and 3rd slews
# and loads, none of them a check point): the characteriser's own arc deck with that one copy,
# against the committed table interpolated bilinearly there, as a timer reads it.
RESIM = CH["resim_match"]
RESIM_CORNERS = CORNERS


def off_index_point(func: str) -> tuple:
    s, c = CH["index_slew"], loads(func)
    return (s[1] + s[2]) / 2, (c[1] + c[2]) / 2


def bilinear(table, x: float, y: float) -> float:
    """The table at (x, y) inside its index: linear in each axis between the bracketing entries."""
    xs, ys, v = table.index_1, table.index_2, table.values
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    u, w = (x - xs[i]) / (xs[i + 1] - xs[i]), (y - ys[j]) / (ys[j + 1] - ys[j])
    assert 0 <= u <= 1 and 0 <= w <= 1, "the point lies outside the index"
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j]
            + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1])


def resim_ok(got: float, table_value: float) -> bool:
    return sim.within(got, table_value, RESIM["rel"], RESIM["abs"])


def resimulate(cell, corner: str, dut, slew: float, load: float, folder) -> dict:
    """The enable->Q delays (ns) of one copy of the product's arc deck at (slew, load)."""
    with mock.patch.object(Lb, "_points", lambda c: [(0, 0, slew, load)]):
        m = Sq.run(Sq.arc_deck(cell, corner, dut), folder, name="arcs").measures
        Sq._settled(cell, corner, m, sim.supply(corner))         # Q settled after every event
    return {"cell_rise": m["cr_0_0"] * 1e9, "cell_fall": m["cf_0_0"] * 1e9}


@pytest.fixture(scope="module")
def resimulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_resim")
    out = {}
    for func in LATCHES:
        cell = C.get(func)
        dut = Lb.dut(cell, folder / "netlists" / func)
        for corner in RESIM_CORNERS:
            out[(corner, func)] = resimulate(cell, corner, dut, *off_index_point(func), folder / corner / func)
    return out


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("func", LATCHES)
@pytest.mark.parametrize("corner", RESIM_CORNERS)
def test_clock_to_q_resimulates_within_its_table(committed, resimulated, corner, func, edge):
    """Within resim_match (5 %, or 2 ps when larger) of the table; the table halved fails; a figure
    0.1 % past the limit around the table's value fails and 0.1 % inside passes, both sides."""
    lt = latch_of(func)
    table = Lb.tables(committed[corner])[(S.cell_name(func), lt.output, f"{lt.enable}:{edge}")]
    point = off_index_point(func)
    ref = bilinear(table, *point)
    got = resimulated[(corner, func)][edge]
    assert resim_ok(got, ref), (got, ref)
    halved = Lb.Table(table.index_1, table.index_2, tuple(tuple(v / 2 for v in row) for row in table.values))
    assert not resim_ok(got, bilinear(halved, *point))
    limit = max(RESIM["rel"] * abs(ref), RESIM["abs"])
    for sign in (1, -1):
        assert not resim_ok(ref + sign * limit * 1.001, ref)
        assert resim_ok(ref + sign * limit * 0.999, ref)


def test_resim_tolerance_where_the_floor_rules():
    """A table value small enough that 2 ps rules: 0.1 % past it fails, inside passes, both sides."""
    ref = RESIM["abs"] / RESIM["rel"] / 4
    for sign in (1, -1):
        assert not resim_ok(ref + sign * RESIM["abs"] * 1.001, ref)
        assert resim_ok(ref + sign * RESIM["abs"] * 0.999, ref)


def test_bilinear_reads_the_table_between_its_entries():
    """The interpolation the arc check reads with: exact on a plane, at an entry and between."""
    t = Lb.Table((0.0, 1.0, 3.0), (0.0, 2.0), tuple(tuple(1 + 2 * x + 3 * y for y in (0.0, 2.0))
                                                    for x in (0.0, 1.0, 3.0)))
    for x, y in ((0.0, 0.0), (1.0, 2.0), (2.0, 0.5), (0.25, 1.5)):
        assert bilinear(t, x, y) == pytest.approx(1 + 2 * x + 3 * y, rel=1e-12)
    with pytest.raises(AssertionError):
        bilinear(t, 4.0, 1.0)
