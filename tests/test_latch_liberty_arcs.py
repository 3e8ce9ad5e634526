"""Every entry of the latches' Liberty groups that is not a constraint, at every corner, against
the plain ngspice decks of tests/independent_latch_arcs.py (no characteriser code): Q's timing
and internal power related D and related the enable (the enable's delays from the edge the file's
timing_type names), D's and the enable's capacitances and 1-D internal power, leakage per `when`
state and cell_leakage_power. Each within liberty.latch.indep_match, tightly enough that a factor
of 2 either way, rise and fall swapped, D's figure in place of the enable's and another corner's
figure fail the same check (but where the two truly coincide, named in COINCIDE).
"""
import functools
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

import independent_latch_arcs as I

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.sim import ngspice as sim          # within(): the one tolerance rule
from etchsizer.views import liberty as Lb

CORNERS = sorted(S.spec()["corners"])
LATCHES = ("lat_p_1", "lat_n_1")
TOL = S.spec()["liberty"]["latch"]["indep_match"]
CH = S.spec()["characterisation"]
JUST = 1e-3                                     # 0.1 % past or inside a limit
ROLES = ("data", "enable")
EDGES = ("rise", "fall")

# Entries by role, not pin name, so both latches share them: "Q.<role>.<table>" for Q's timing and
# internal power related to the role's pin, "<role>.<entry>" for the pin's own.
ARC_ENTRIES = [f"Q.{r}.{t}" for r in ROLES for t in (*Lb.TABLES, *Lb.POWER_TABLES)]
PIN_POWER_ENTRIES = [f"{r}.{t}" for r in ROLES for t in Lb.POWER_TABLES]
CAP_ENTRIES = [f"{r}.{c}" for r in ROLES for c in Lb.PIN_CAPS]
LEAK_ENTRIES = ["leakage_power", "cell_leakage_power"]
ENTRIES = ARC_ENTRIES + PIN_POWER_ENTRIES + CAP_ENTRIES + LEAK_ENTRIES


def kind(entry: str) -> str:
    table = entry.rsplit(".", 1)[-1]
    if table in Lb.TABLES:
        return "time"
    if table in Lb.POWER_TABLES:
        return "energy"
    if table in Lb.PIN_CAPS:
        return "cap"
    return "leakage"


def close(entry: str, got: float, ref: float) -> bool:
    t = TOL[kind(entry)]
    return sim.within(got, ref, t["rel"], t["abs"])


def pin(latch, role: str) -> str:
    return latch.data if role == "data" else latch.enable


CELLS = {name: C.get(name) for name in LATCHES}       # the cell records (sizing them is not free)


def latch_of(name: str):
    return CELLS[name].latch


def cell_name(name: str) -> str:
    return CELLS[name].name


# --------------------------------------------------------------------------- points
def check_points() -> list:
    """The table's four corners and its middle point, as (slew position, load position)."""
    last_i, last_j = len(CH["index_slew"]) - 1, len(CH["index_load"]) - 1
    return [(0, 0), (0, last_j), (last_i, 0), (last_i, last_j), (last_i // 2, (last_j + 1) // 2)]


def pin_cap_point() -> tuple:
    pc = S.spec()["liberty"]["pin_cap"]
    return pc["slew_index"], pc["load_index"]


def pin_power_points() -> list:
    """A pin's 1-D internal power: every input slew, Q on the pin-capacitance load."""
    return [(i, pin_cap_point()[1]) for i in range(len(CH["index_slew"]))]


def copies() -> list:
    """(slew position, load position) of every deck copy."""
    return sorted({*check_points(), *pin_power_points(), pin_cap_point()})


# --------------------------------------------------------------------------- the committed side
@pytest.fixture(scope="module")
def committed():
    return texts()


# Parsing a Liberty file takes a fifth of a second: each text is read once (callers do not change
# what these return).
read_figures = functools.lru_cache(maxsize=16)(Lb.read)
read_entries = functools.lru_cache(maxsize=16)(Lb.entries)


def opening_edge(text: str, name: str) -> str:
    """'rise' or 'fall': the enable edge Q's timing group related to the enable names by its
    timing_type (rising_edge / falling_edge)."""
    latch = latch_of(name)
    entries = read_entries(text)
    key = next(k for k in entries if k[0] == f"cell({cell_name(name)})" and k[1] == f"pin({latch.output})"
               and k[2].startswith(f"timing(related_pin={latch.enable},") and k[-1] == "timing_type")
    timing_type = entries[key]
    edge = {"rising_edge": "rise", "falling_edge": "fall"}.get(timing_type)
    assert edge, f"{name}: Q's timing related {latch.enable} is {timing_type}, not an edge"
    return edge


def whens(text: str, name: str) -> list:
    return sorted(k[2] for k in read_figures(text) if k[0] == cell_name(name) and k[1] == "leakage_power")


def liberty_figures(text: str, corner: str) -> dict:
    """{(corner, latch, entry, point): committed figure}: tables at their points, caps at None,
    leakage at its `when` string, cell_leakage_power at None."""
    f = read_figures(text)
    out = {}
    for name in LATCHES:
        cell, latch = cell_name(name), latch_of(name)
        for role in ROLES:
            p = pin(latch, role)
            for table in (*Lb.TABLES, *Lb.POWER_TABLES):
                for pt in check_points():
                    out[(corner, name, f"Q.{role}.{table}", pt)] = f[(cell, latch.output, f"{p}:{table}", *pt)]
            for table in Lb.POWER_TABLES:
                for pt in pin_power_points():
                    out[(corner, name, f"{role}.{table}", pt)] = f[(cell, p, table, 0, pt[0])]
            for cap in Lb.PIN_CAPS:
                out[(corner, name, f"{role}.{cap}", None)] = f[(cell, p, cap)]
        for w in whens(text, name):
            out[(corner, name, "leakage_power", w)] = f[(cell, "leakage_power", w)]
        out[(corner, name, "cell_leakage_power", None)] = f[(cell, "cell_leakage_power")]
    return out


@pytest.fixture(scope="module")
def lib(committed):
    return all_liberty_figures(committed)


def all_liberty_figures(committed: dict) -> dict:
    out = {}
    for corner, text in committed.items():
        out.update(liberty_figures(text, corner))
    return out


# --------------------------------------------------------------------------- the deck side
@pytest.fixture(scope="module")
def duts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch_arc_duts")
    return {name: Lb.dut(CELLS[name], folder / name) for name in LATCHES}


def texts() -> dict:
    return {k: Lb.view_path(k).read_text() for k in CORNERS}


def workers() -> int:
    return max(1, min(2, Lb.workers()))


@pytest.fixture(scope="module")
def runs(duts, committed, tmp_path_factory):
    return run_decks(duts, committed, tmp_path_factory.mktemp("latch_arcs"))


def run_decks(duts: dict, committed: dict, folder) -> dict:
    """{(corner, latch): {"copies": {(i, j): deck figures}, "leakage": {when: (nW, Q / VDD)}}}: one
    ngspice session per copy (a copy alone costs less than its share of a shared deck) and one per
    cell and corner for leakage, two at a time."""
    slews, jobs = CH["index_slew"], []
    for corner in CORNERS:
        for name in LATCHES:
            loads = Lb.index_load(CELLS[name])
            jobs += [("copy", corner, name, (i, j), (slews[i], loads[j])) for i, j in copies()]
            jobs.append(("leakage", corner, name, None, whens(committed[corner], name)))

    def run(job):
        what, corner, name, pt, arg = job
        latch, where = latch_of(name), folder / corner / name
        if what == "copy":
            return I.run_arcs(duts[name], latch, corner, {"x": arg}, where / f"c{pt[0]}{pt[1]}", I.MAX_STEP)["x"]
        return I.run_leakage(duts[name], latch, corner, arg, where / "leakage")

    start, cpu = time.perf_counter(), resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        results = list(pool.map(run, jobs))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"\nlatch arc decks: {len(jobs)} ngspice runs, {time.perf_counter() - start:.1f} s wall, "
          f"{used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime:.1f} s CPU")
    out = {}
    for (what, corner, name, pt, _), r in zip(jobs, results):
        slot = out.setdefault((corner, name), {"copies": {}, "leakage": {}})
        if what == "copy":
            slot["copies"][pt] = r
        else:
            slot["leakage"] = r
    return out


def deck_figures(runs: dict, corner: str, name: str, edge: str) -> dict:
    """{(corner, latch, entry, point): deck figure}, the enable's delays measured from its `edge`
    (the one the file's timing_type names)."""
    latch, r = latch_of(name), runs[(corner, name)]
    out = {}
    for role in ROLES:
        p = pin(latch, role)
        for pt in check_points():
            f = r["copies"][pt]
            for table in (*Lb.TABLES, *Lb.POWER_TABLES):
                key = ("Q", p, table)
                if role == "enable" and table.startswith("cell_"):
                    key = (*key, f"on {edge}")
                out[(corner, name, f"Q.{role}.{table}", pt)] = f[key]
        for table in Lb.POWER_TABLES:
            for pt in pin_power_points():
                out[(corner, name, f"{role}.{table}", pt)] = r["copies"][pt][(p, table)]
        for cap in Lb.PIN_CAPS:
            out[(corner, name, f"{role}.{cap}", None)] = r["copies"][pin_cap_point()][(p, cap)]
    leak = {w: v[0] for w, v in r["leakage"].items()}
    for w, v in leak.items():
        out[(corner, name, "leakage_power", w)] = v
    out[(corner, name, "cell_leakage_power", None)] = sum(leak.values()) / len(leak)
    return out


@pytest.fixture(scope="module")
def deck(runs, committed):
    return all_deck_figures(runs, committed)


def all_deck_figures(runs: dict, committed: dict) -> dict:
    out = {}
    for corner in CORNERS:
        for name in LATCHES:
            out.update(deck_figures(runs, corner, name, opening_edge(committed[corner], name)))
    return out


def mismatches(lib: dict, deck: dict) -> list:
    """Keys missing on either side or whose deck figure is not close to the file's."""
    return [k for k in sorted(set(lib) | set(deck), key=str)
            if k not in lib or k not in deck or not close(k[2], deck[k], lib[k])]


# --------------------------------------------------------------------------- wrong values
SWAP = {"rise": "fall", "fall": "rise"}
OTHER_ROLE = {"data": "enable", "enable": "data"}


def other_edge_entry(entry: str) -> str | None:
    """The entry with rise and fall exchanged (None: the entry has no edge)."""
    head, table = entry.rsplit(".", 1) if "." in entry else ("", entry)
    m = re.fullmatch(r"(cell_)?(rise|fall)(_\w+)?", table)
    if not m:
        return None
    return f"{head}.{(m.group(1) or '')}{SWAP[m.group(2)]}{m.group(3) or ''}"


def other_role_entry(entry: str) -> str | None:
    parts = entry.split(".")
    for n, p in enumerate(parts):
        if p in OTHER_ROLE:
            return ".".join([*parts[:n], OTHER_ROLE[p], *parts[n + 1:]])
    return None


def state_key(lib: dict, key: tuple, change) -> tuple | None:
    """The leakage key of the state `change` makes of key's state, if the file has it."""
    corner, name, _, when = key
    latch = latch_of(name)
    st = change(I.state_of(when, latch), latch)
    for w in whens_in(lib, corner, name):
        if I.state_of(w, latch) == st:
            return (corner, name, "leakage_power", w)
    return None


def whens_in(lib: dict, corner: str, name: str) -> list:
    return [k[3] for k in lib if k[:3] == (corner, name, "leakage_power")]


def q_flipped(st: dict, latch) -> dict:
    """The stored value exchanged: Q flipped, and D with it when the latch is transparent."""
    out = dict(st)
    out[latch.output] = 1 - st[latch.output]
    if st[latch.enable] == latch.active:
        out[latch.data] = 1 - st[latch.data]
    return out


def enable_flipped(st: dict, latch) -> dict:
    out = dict(st)
    out[latch.enable] = 1 - st[latch.enable]
    return out


def wrong_values(lib: dict, key: tuple) -> dict:
    """What a broken characteriser or writer could put in place of the figure at `key`: twice or
    half, rise and fall exchanged (for a leakage state: the other stored value), D's figure for the
    enable's and the reverse (for a leakage state: the enable at its other level), and for
    cell_leakage_power the smallest and largest state."""
    corner, name, entry, point = key
    value = lib[key]
    wrong = {"x2": 2 * value, "x0.5": value / 2}
    if entry == "leakage_power":
        others = {"other edge": state_key(lib, key, q_flipped), "other pin": state_key(lib, key, enable_flipped)}
        wrong.update({what: lib[k] for what, k in others.items() if k is not None})
    elif entry == "cell_leakage_power":
        states = [lib[(corner, name, "leakage_power", w)] for w in whens_in(lib, corner, name)]
        wrong.update({"min state": min(states), "max state": max(states)})
    else:
        for what, other in (("other edge", other_edge_entry(entry)), ("other pin", other_role_entry(entry))):
            if other is not None:
                wrong[what] = lib[(corner, name, other, point)]
    return wrong


# --------------------------------------------------------------------------- figures that truly coincide
LIGHT_FAST, HEAVY_FAST, LIGHT_SLOW, HEAVY_SLOW = check_points()[:4]
TRANSITIONS = ("rise_transition", "fall_transition")
PIN_POWER_LOAD = pin_cap_point()[1]

# name: (the (corner, latch, entry, point, wrong value) it covers, or a rule over them; the spacing
# |wrong - file| it allows, ("rel", fraction of the file's figure) or ("abs", in the figure's unit)).
# A listed set names only wrong values that pass the check (each is checked to), a rule a class of
# them; every entry is checked to hold and to be used.
COINCIDE = {
    # Q's transition is the output inverter's on the same load whether D or the enable moved X:
    # D's and the enable's lie within 2.2 % (1.7 ps) of each other (115 of these 128 pairs within
    # the tolerance), but at the slowest slew and lightest load, where the 1.5 ns input ramp shapes
    # X itself (2.4-14 % apart there, and checked). The delays of the same timing groups tell the
    # two arcs apart.
    "one output stage": (lambda k, what: what == "other pin" and k[2].rsplit(".", 1)[-1] in TRANSITIONS
                         and k[3] != LIGHT_SLOW, ("rel", 0.022)),
    # lat_n_1's enable->Q rise and fall (GATE_N falling opens it either way) are balanced at the
    # lightest load: 0.3-0.9 % apart.
    "lat_n_1 enable delays balanced": (
        {(c, "lat_n_1", f"Q.enable.cell_{e}", p, "other edge") for e in EDGES
         for c, p in (("tt", LIGHT_FAST), ("ff", LIGHT_FAST), ("ss", LIGHT_SLOW), ("ss_cold", LIGHT_SLOW))}
        | {("ss_cold", "lat_n_1", "Q.enable.cell_fall", LIGHT_FAST, "other edge")}, ("rel", 0.009)),
    # lat_p_1 at ff, fastest slew: D->Q fall and GATE->Q fall (X rising through the same p stack)
    # lie 0.1-0.3 % apart.
    "lat_p_1 D and GATE falls at ff": (
        {("ff", "lat_p_1", f"Q.{r}.cell_fall", p, "other pin") for r in ROLES for p in (LIGHT_FAST, HEAVY_FAST)},
        ("rel", 0.003)),
    # lat_p_1's GATE->Q fall at ff at the slowest slew and lightest load is -1.6 ps (Q crosses
    # 50 % before the 1.5 ns GATE ramp does): twice or half of it lies within the time floor.
    "lat_p_1 GATE->Q fall near zero": (
        {("ff", "lat_p_1", "Q.enable.cell_fall", LIGHT_SLOW, w) for w in ("x2", "x0.5")}, ("abs", 0.0017)),
    # lat_n_1's GATE_N rising (closing) with D = Q = 0 draws a few fJ or less either way: at ss
    # and ss_cold's fastest slews twice or half of it lies within the energy floor.
    "lat_n_1 closing energy near zero": (
        {("ss", "lat_n_1", "enable.rise_power", (1, PIN_POWER_LOAD), w) for w in ("x2", "x0.5")}
        | {("ss_cold", "lat_n_1", "enable.rise_power", (0, PIN_POWER_LOAD), "x0.5")}, ("abs", 2e-5)),
    # lat_p_1's GATE rising and falling with D = Q = 0 draw the same charge within 0.25 % (lat_n_1's
    # GATE_N edges differ by 1.4 %, and are checked).
    "lat_p_1 GATE rise and fall charge": (
        {(c, "lat_p_1", f"enable.{e}_capacitance", None, "other edge") for c in CORNERS for e in EDGES},
        ("rel", 0.0025)),
    # lat_p_1's GATE->Q rise and fall energies at the slowest slew and lightest load at ss and
    # ss_cold: 0.2-0.35 % apart.
    "lat_p_1 GATE->Q energies at ss": (
        {(c, "lat_p_1", f"Q.enable.{e}_power", LIGHT_SLOW, "other edge") for c in ("ss", "ss_cold") for e in EDGES},
        ("rel", 0.004)),
}


def coincides(key: tuple, what: str) -> str | None:
    """The COINCIDE entry that covers the wrong value `what` at `key`, if any."""
    for name, (cover, _) in COINCIDE.items():
        if (cover(key, what) if callable(cover) else (*key, what) in cover):
            return name
    return None


def spacing_allowed(name: str, ref: float, wrong: float) -> bool:
    mode, bound = COINCIDE[name][1]
    return abs(wrong - ref) <= (bound * abs(ref) if mode == "rel" else bound)


PAIRS = [("ss", "tt"), ("ff", "tt"), ("ss_cold", "ss")]
# lat_p_1's GATE closing-edge energy (D = Q = 0) at the two fastest slews is a difference of two
# near charges: ss_cold's lies 1.5-1.7e-5 pJ from ss's, inside the energy floor.
CLOSE_PAIRS = {("ss_cold", "ss", "lat_p_1", "enable.rise_power", (i, PIN_POWER_LOAD)) for i in (0, 1)}


# --------------------------------------------------------------------------- the checks
@pytest.mark.parametrize("entry", ENTRIES)
def test_entry_against_independent_deck(lib, deck, entry):
    """At every corner, latch and point the committed figure matches the deck within
    indep_match, and none of its wrong values does (but where COINCIDE names it)."""
    keys = [k for k in lib if k[2] == entry]
    assert keys
    for key in keys:
        assert close(entry, deck[key], lib[key]), (key, deck[key], lib[key])
        for what, value in wrong_values(lib, key).items():
            if coincides(key, what):
                continue
            assert not close(entry, deck[key], value), f"{key}: the {what} ({value}) passes against {deck[key]}"


@pytest.mark.parametrize("pair", PAIRS, ids=[f"{a}_in_{b}" for a, b in PAIRS])
@pytest.mark.parametrize("entry", ENTRIES)
def test_other_corner_figure_fails(lib, deck, pair, entry):
    """The other corner's figure in this corner's file fails the same check, at every point, but
    at the CLOSE_PAIRS points."""
    other, here = pair
    for key in (k for k in lib if k[0] == here and k[2] == entry):
        if (other, here, key[1], entry, key[3]) in CLOSE_PAIRS:
            continue
        value = lib[(other, *key[1:])]
        assert not close(entry, deck[key], value), (key, deck[key], value)


def test_coincidences_and_close_pairs_are_close_and_used(lib, deck):
    """Each skipped wrong value lies within the spacing its reason states; each one a listed set
    names (and each CLOSE_PAIRS figure) truly passes the check, else it would not be skipped; and
    every entry is used."""
    used = set()
    for key, ref in lib.items():
        for what, value in wrong_values(lib, key).items():
            name = coincides(key, what)
            if name is None:
                continue
            used.add(name)
            assert spacing_allowed(name, ref, value), (name, key, what, ref, value)
            if not callable(COINCIDE[name][0]):
                assert close(key[2], deck[key], value), (name, key, what, "is told apart: not to be listed")
    assert used == set(COINCIDE), set(COINCIDE) - used
    for other, here, name, entry, point in CLOSE_PAIRS:
        key = (here, name, entry, point)
        assert close(entry, deck[key], lib[(other, *key[1:])]), (other, key)


def test_worst_agreement_per_kind(lib, deck, capsys):
    """Recorded for the spec's indep_match comment: per kind, the worst |deck - file| as a
    fraction of its tolerance, and the nearest wrong figure that fails, in tolerances."""
    worst, nearest = {}, {}
    for key, ref in lib.items():
        k, t = kind(key[2]), TOL[kind(key[2])]
        limit = lambda v: max(t["rel"] * abs(v), t["abs"])
        d = abs(deck[key] - ref)
        worst[k] = max(worst.get(k, (0.0,)), (d / limit(ref), d / abs(ref), d, " ".join(map(str, key))))
        wrong = {w: v for w, v in wrong_values(lib, key).items() if not coincides(key, w)}
        for other, here in PAIRS:
            if key[0] == here and (other, here, key[1], key[2], key[3]) not in CLOSE_PAIRS:
                wrong[f"{other} figure"] = lib[(other, *key[1:])]
        for w, v in wrong.items():
            nearest[k] = min(nearest.get(k, (float("inf"),)), (abs(deck[key] - v) / limit(v), w, " ".join(map(str, key))))
    rows = [f"{k:8} worst {worst[k][0]:5.3f} of tolerance ({worst[k][1] * 100:.3f} %, {worst[k][2]:.3g}: {worst[k][3]}); "
            f"nearest wrong {nearest[k][0]:5.2f} tolerances ({nearest[k][1]}: {nearest[k][2]})" for k in sorted(worst)]
    with capsys.disabled():
        print("\nlatch arcs, independent deck vs committed Liberty:\n  " + "\n  ".join(rows))
    assert all(w[0] <= 1 for w in worst.values()) and all(n[0] > 1 for n in nearest.values())


@pytest.mark.parametrize("k", sorted(TOL))
def test_indep_tolerance_cases_each_side(k):
    """max(rel, abs) of each kind: 0.1 % past the limit fails and 0.1 % inside passes, above and
    below, where rel rules and (kinds with a floor) where abs rules."""
    rel, abs_ = TOL[k]["rel"], TOL[k]["abs"]
    entry = next(e for e in ENTRIES if kind(e) == k)
    refs = [abs_ / rel * 4 if abs_ else 1.0] + ([abs_ / rel / 4] if abs_ else [])
    for ref in refs:
        limit = max(rel * ref, abs_)
        for sign in (1, -1):
            assert not close(entry, ref + sign * limit * (1 + JUST), ref)
            assert close(entry, ref + sign * limit * (1 - JUST), ref)


def test_the_set_matches(lib, deck):
    assert mismatches(lib, deck) == []


def planted(value: float, entry: str, sign: int, factor: float) -> float:
    """A file figure that `value` (the deck's) lies `factor` times the tolerance away from, above
    (sign 1) or below it: max(rel |x|, abs) is taken of the file's figure x, so x is solved for."""
    t = TOL[kind(entry)]
    x = value / (1 - sign * factor * t["rel"] * (1 if value > 0 else -1))     # where rel rules
    if t["rel"] * abs(x) < t["abs"]:
        x = value + sign * factor * t["abs"]                                   # where abs rules
    return x


PLANTED = {"time": ("ss", "lat_n_1", "Q.enable.fall_transition", HEAVY_SLOW),
           "energy": ("ff", "lat_p_1", "data.rise_power", (3, pin_cap_point()[1])),
           "cap": ("ss_cold", "lat_n_1", "enable.fall_capacitance", None),
           "leakage": ("tt", "lat_p_1", "leakage_power", "D&!GATE&Q")}


@pytest.mark.parametrize("k", sorted(PLANTED))
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_one_figure_of_one_cell_at_one_corner_off(lib, deck, k, sign):
    """Every other figure as committed: one figure of one latch at one corner moved to 0.1 % past
    its limit from the deck's is the only mismatch; 0.1 % inside, none."""
    key = PLANTED[k]
    assert kind(key[2]) == k and key in lib
    for factor, want in ((1 + JUST, [key]), (1 - JUST, [])):
        moved = {**lib, key: planted(deck[key], key[2], sign, factor)}
        assert mismatches(moved, deck) == want, (factor, moved[key], deck[key])


def test_planted_value_in_the_abs_regime(deck):
    """The planted figure where the floor rules: the enable's closing-edge energy of lat_n_1 near 0."""
    key = ("ss", "lat_n_1", "enable.rise_power", (1, pin_cap_point()[1]))
    for sign in (1, -1):
        x = planted(deck[key], key[2], sign, 1 + JUST)
        assert TOL["energy"]["rel"] * abs(x) < TOL["energy"]["abs"] and not close(key[2], deck[key], x)
        assert close(key[2], deck[key], planted(deck[key], key[2], sign, 1 - JUST))


# --------------------------------------------------------------------------- timing_type, states, settling
def _flip_enable_timing_type(text: str, name: str) -> str:
    """The file with Q's timing related to the latch's enable typed on the other edge."""
    latch = latch_of(name)
    start = text.index(f'cell ("{cell_name(name)}")')
    start = text.index(f'related_pin : "{latch.enable}";', text.index(f'pin ("{latch.output}")', start))
    m = re.compile(r"timing_type : (rising_edge|falling_edge);").search(text, start)
    other = {"rising_edge": "falling_edge", "falling_edge": "rising_edge"}[m.group(1)]
    return text[:m.start(1)] + other + text[m.end(1):]


@pytest.mark.parametrize("name", LATCHES)
def test_enable_arc_typed_on_the_other_edge_fails(committed, runs, lib, name):
    """The enable's delays are measured from the edge the file's timing_type names: lat_p_1's
    rising_edge written as falling_edge (lat_n_1's falling_edge as rising_edge) makes exactly the
    enable's cell_rise and cell_fall of that latch at that corner mismatches."""
    corner = "tt"
    text = _flip_enable_timing_type(committed[corner], name)
    assert opening_edge(text, name) != opening_edge(committed[corner], name)
    flipped = all_deck_figures(runs, {**committed, corner: text})
    want = sorted((k for k in lib if k[:2] == (corner, name) and k[2] in ("Q.enable.cell_rise", "Q.enable.cell_fall")),
                  key=str)
    assert len(want) == 2 * len(check_points())
    assert mismatches(lib, flipped) == want


def test_opening_edge_of_each_latch(committed):
    """lat_p_1 opens on GATE rising, lat_n_1 on GATE_N falling (as the file must say)."""
    for text in committed.values():
        assert opening_edge(text, "lat_p_1") == "rise" and opening_edge(text, "lat_n_1") == "fall"
    bad = committed["tt"].replace("timing_type : falling_edge;", "timing_type : combinational;")
    with pytest.raises(AssertionError, match="not an edge"):
        opening_edge(bad, "lat_n_1")


def test_every_copy_settles_after_every_event(runs):
    """Q reaches the level each event asks for within liberty.latch.settle of VDD by the end of
    its window, in every copy at every corner."""
    margin = S.spec()["liberty"]["latch"]["settle"]
    late = {(k, pt): I.unsettled(f["settled"], margin) for k, r in runs.items() for pt, f in r["copies"].items()}
    assert not any(late.values()), {k: v for k, v in late.items() if v}


def test_unsettled_names_the_late_event():
    margin = S.spec()["liberty"]["latch"]["settle"]
    levels = list(I.Q_AFTER)
    assert I.unsettled(levels, margin) == []
    for e in (0, len(levels) - 1):
        for past, late in ((1 + JUST, [e]), (1 - JUST, [])):
            moved = list(levels)
            moved[e] = levels[e] + (margin * past if levels[e] == 0 else -margin * past)
            assert I.unsettled(moved, margin) == late


def test_every_leakage_state_holds(runs, committed):
    """Each `when` state of the file was set up (D, enable, Q as named) and Q still holds its
    level one window after release, within liberty.latch.settle of VDD."""
    margin = S.spec()["liberty"]["latch"]["settle"]
    for (corner, name), r in runs.items():
        latch = latch_of(name)
        assert sorted(r["leakage"]) == whens(committed[corner], name)
        for w, (_, q) in r["leakage"].items():
            assert abs(q - I.state_of(w, latch)[latch.output]) <= margin, (corner, name, w, q)


def test_a_state_the_latch_cannot_hold_is_caught(duts, tmp_path):
    """A transparent state with Q against D (the latch drives Q to D once released): Q does not
    hold, so such a `when` would not be taken for a leakage state."""
    latch = latch_of("lat_p_1")
    good, bad = "D&GATE&Q", "D&GATE&!Q"
    r = I.run_leakage(duts["lat_p_1"], latch, "tt", [good, bad], tmp_path)
    margin = S.spec()["liberty"]["latch"]["settle"]
    assert abs(r[good][1] - 1) <= margin and abs(r[bad][1] - 0) > margin


def test_state_of_reads_the_when_string():
    latch = latch_of("lat_n_1")
    assert I.state_of("D&!GATE_N&Q", latch) == {"D": 1, "GATE_N": 0, "Q": 1}
    assert I.state_of("!D & GATE_N & !Q", latch) == {"D": 0, "GATE_N": 1, "Q": 0}
    for bad in ("D&!GATE_N", "D|GATE_N|Q", "D&!GATE&Q"):
        with pytest.raises(AssertionError):
            I.state_of(bad, latch)
