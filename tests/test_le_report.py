"""The committed logical-effort report (reports/le.md), read back: its tau and p_inv (extracted and
schematic, tt and ss), g and p per edge of inv.A and nand2.A (extracted, tt and ss) and of tinv.A
(schematic, tt), and the unit input capacitance of every stage run here, against the plain chain
decks of tests/independent_le.py (own deck text, .meas lines and polyfit; plain instance lines),
at spec le.indep_match; and that tolerance is tight enough that the report could not hide a
factor of 2, the other edge's figure or the other corner's (ss for tt and tt for ss).

The inverter's mean g is 1 by definition (tau is its mean slope) at every corner and view, and its
mean p is p_inv: neither is an entry of its own here (p_inv is checked with tau).

Seven chain sessions (inv extracted and schematic at tt and ss, nand2.A extracted at tt and ss,
tinv.A schematic at tt), each split into one deck per h: 35 decks, two at a time."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from etchsizer import spec as S
from etchsizer.le import report, stages, table as T
from etchsizer.schematic import netlist
from etchsizer.signoff.extract import extract_cell
from etchsizer.sim import ngspice as sim

import independent_le as I

TOL = S.spec()["le"]["indep_match"]
KINDS = ("tau", "g", "p", "cin")
CORNERS = ("tt", "ss")
# (stage, pin, view, corner) of every chain session; tau and p_inv come from the inverter's runs
RUNS = [("inv", "A", "extracted", c) for c in CORNERS] + [("inv", "A", "schematic", c) for c in CORNERS] + \
       [("nand2", "A", "extracted", c) for c in CORNERS] + [("tinv", "A", "schematic", "tt")]
# edges whose g and p are entries: the inverter's mean is excluded (g = 1 by definition, p = p_inv)
EDGES = {"inv": ("rise", "fall"), "nand2": ("rise", "fall", "mean"), "tinv": ("rise", "fall", "mean")}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}
OTHER_CORNER = {"tt": "ss", "ss": "tt"}


def kind_of(key: tuple) -> str:
    return {"tau": "tau", "c_in": "cin", "g": "g", "p": "p", "p_inv": "p"}[key[0]]


def close(got: float, ref: float, kind: str) -> bool:
    return sim.within(got, ref, TOL[kind]["rel"], TOL[kind]["abs"])


# ------------------------------------------------------------------------------ the two sides

def reported(text: str) -> dict:
    """Every figure of the report as {key: value}: ("tau"|"p_inv", corner, view),
    ("g"|"p", stage, pin, corner, edge, view), ("c_in", stage, pin, corner, view)."""
    out = {}
    for (corner, view), (tau, p_inv) in report.read_tau(text).items():
        out[("tau", corner, view)], out[("p_inv", corner, view)] = tau, p_inv
    for (name, pin, corner, edge, view), (g, p) in report.read_fits(text).items():
        out[("g", name, pin, corner, edge, view)], out[("p", name, pin, corner, edge, view)] = g, p
    for (name, pin, corner, view), c in report.read_cin(text).items():
        out[("c_in", name, pin, corner, view)] = c
    return out


@pytest.fixture(scope="module")
def committed():
    return reported(report.REPORT.read_text())


@pytest.fixture(scope="module")
def nets(tmp_path_factory):
    """{(stage, view): independent_le.Net} at the committed table's unit widths."""
    root = tmp_path_factory.mktemp("le_report_nets")
    seed = T.load()["seed"]
    out = {}
    for name, view in {(n, v) for n, _, v, _ in RUNS}:
        cell = stages.unit_cell(name, seed["wn"], seed["wp"])
        if view == "extracted":
            rcx = extract_cell(cell, root / name)
            out[(name, view)] = I.read_net(rcx.path, rcx.subckt)
        else:
            out[(name, view)] = I.read_net(netlist.write(cell, root / "sch" / f"{cell.name}.spice"), cell.name)
    return out


@pytest.fixture(scope="module")
def independent(nets, tmp_path_factory):
    """The independent figures, keyed as `reported` keys them."""
    root = tmp_path_factory.mktemp("le_report_decks")
    decks = [(run, h) for run in RUNS for h in S.spec()["le"]["fanouts"]]
    decks.sort(key=lambda d: (-d[1], d[0][0] != "nand2"))         # the longest first: two workers stay busy

    def one(deck):
        (name, pin, view, corner), h = deck
        return deck, I.chain_point(nets[(name, view)], pin, stages.kind(name).measured[pin], corner, h,
                                   root / f"{name}_{pin}_{view}_{corner}_h{h}")
    with ThreadPoolExecutor(max_workers=2) as pool:                  # one ngspice thread each
        by_deck = dict(pool.map(one, decks))
    out = {}
    points = {run: I.chain_points({h: by_deck[(r, h)] for r, h in by_deck if r == run}) for run in RUNS}
    for (name, pin, view, corner), pts in sorted(points.items(), key=lambda kv: kv[0][0] != "inv"):
        if name == "inv":
            out[("tau", corner, view)], out[("p_inv", corner, view)] = I.tau_p_inv(pts)
        fits = I.g_p(pts, out[("tau", corner, view)])
        for edge in EDGES[name]:
            out[("g", name, pin, corner, edge, view)], out[("p", name, pin, corner, edge, view)] = fits[edge]
        out[("c_in", name, pin, corner, view)] = pts["c_in"]
    return out


# ------------------------------------------------------------------------------ the figures

def test_every_checked_figure_is_in_the_report(committed, independent):
    assert set(independent) <= set(committed), sorted(set(independent) - set(committed))
    # tau and p_inv: 2 views x 2 corners x 2; g and p: inv 2 views x 2 corners x 2 edges x 2, nand2.A
    # 2 corners x 3 edges x 2, tinv.A 3 edges x 2; C_in: one per run (7)
    assert len(independent) == 8 + 16 + 12 + 6 + 7


@pytest.mark.parametrize("kind", KINDS)
def test_report_figures_match_the_independent_deck(committed, independent, kind):
    keys = [k for k in independent if kind_of(k) == kind]
    rel = {k: abs(committed[k] / independent[k] - 1) for k in keys}
    worst = max(rel, key=rel.get)
    print(f"\n{kind}: {len(keys)} figures; worst {rel[worst]:.4%} at {worst} "
          f"(report {committed[worst]:.6g}, independent {independent[worst]:.6g})")
    for k in sorted(keys):
        print(f"  {' '.join(map(str, k)):40} report {committed[k]:.6g}  independent {independent[k]:.6g}  "
              f"{rel[k]:.4%}")
    assert [k for k in keys if not close(committed[k], independent[k], kind)] == []


def _wrong_figures(key: tuple, committed: dict) -> dict:
    """What a broken report could print in place of `key`'s figure: x2, x0.5, the other edge's
    figure (g and p per edge), the other corner's (ss for tt, tt for ss)."""
    value = committed[key]
    out = {"x2": 2 * value, "x0.5": value / 2}
    if key[0] in ("g", "p") and key[4] in OTHER_EDGE:
        out["other edge"] = committed[key[:4] + (OTHER_EDGE[key[4]],) + key[5:]]
    at = 1 if key[0] in ("tau", "p_inv") else 3       # where the corner sits in the key
    out[f"corner {OTHER_CORNER[key[at]]}"] = committed[key[:at] + (OTHER_CORNER[key[at]],) + key[at + 1:]]
    return out


def test_wrong_figures_would_be_caught(committed, independent):
    """Every wrong figure fails against the deck; the corners (and edges) of every entry checked
    here lie further apart than the tolerance (the data, read from the report, say so)."""
    missed, spacing = [], {kind: {} for kind in KINDS}
    for key, ref in independent.items():
        for what, value in _wrong_figures(key, committed).items():
            if close(value, ref, kind_of(key)):
                missed.append((key, what, value, ref))
            if what.startswith(("corner", "other")):
                spacing[kind_of(key)][(key, what)] = abs(value / committed[key] - 1)
    for kind, apart in spacing.items():
        nearest = min(apart, key=apart.get)
        print(f"\n{kind}: nearest other-corner or other-edge figure {apart[nearest]:.3%} apart at {nearest} "
              f"(rel tolerance {TOL[kind]['rel']:.2%})", end="")
    assert missed == []


def test_the_ss_figure_in_the_tt_place_is_caught_for_every_entry(committed, independent):
    """The slow corner's figure in the typical report: named on its own, per entry."""
    tt_keys = [k for k in independent if "tt" in k]
    assert tt_keys and all(not close(_wrong_figures(k, committed)["corner ss"], independent[k], kind_of(k))
                           for k in tt_keys)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", [+1, -1])
def test_tolerance_edges(kind, side):
    """rel, or abs when larger: just inside (99.9 % of the limit) passes, 0.1 % past fails, on
    each side, where rel sets the limit and where abs does."""
    rel, abs_ = TOL[kind]["rel"], TOL[kind]["abs"]
    assert rel > 0 and abs_ > 0
    for ref in (abs_ / rel * 4, abs_ / rel / 4):
        limit = max(rel * ref, abs_)
        assert close(ref + side * limit * 0.999, ref, kind)
        assert not close(ref + side * limit * 1.001, ref, kind)


def test_a_doubled_and_a_swapped_report_figure_fail(committed, independent):
    """The report text itself edited: nand2.A's extracted g at tt (fall) doubled and its rise p
    given the fall's value are caught when the report is read back."""
    text = report.REPORT.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith("| nand2 | A | tt | fall |"))
    rise = next(ln for ln in text.splitlines() if ln.startswith("| nand2 | A | tt | rise |"))
    g_ext, p_ext = 6, 9                              # columns after the leading empty field
    parts, rparts = line.split("|"), rise.split("|")
    parts[g_ext] = f" {float(parts[g_ext]) * 2:.3f} "
    rparts[p_ext] = line.split("|")[p_ext]
    bad = reported(text.replace(line, "|".join(parts)).replace(rise, "|".join(rparts)))
    g_key, p_key = ("g", "nand2", "A", "tt", "fall", "extracted"), ("p", "nand2", "A", "tt", "rise", "extracted")
    assert close(committed[g_key], independent[g_key], "g") and close(committed[p_key], independent[p_key], "p")
    assert not close(bad[g_key], independent[g_key], "g")
    assert not close(bad[p_key], independent[p_key], "p")
