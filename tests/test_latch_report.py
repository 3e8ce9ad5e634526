"""The committed latch report (reports/latch.md), read back: every pin capacitance in it against a
plain ngspice deck kept apart from the product's (tests/cases/independent/latch_pincap.sp: own deck text, own sense
sources and .meas, run by tests/plain_ngspice.py), at the spec's latch_report.cap_match tolerance,
which is tight enough that a doubled or halved figure, the other edge (where the edges differ),
the other pin, the other cell or the milder D state in place of the worst all fail; the device
count and widths against a parse of the extracted netlist written here; the sites against the kit's
LEF and our GDS, the area from them. The clocked-storage-element bench's tables read back whole
(every cell, corner and figure, keyed for the independent deck that checks them), and the fault
table shows the halved input stage's setup rise. The report and its plot regenerate to the same
bytes, and an unknown kit fails in one line.
"""
import os
import re
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

import cse_checks
import independent_cse as I
import plain_ngspice
from independent_deck import subckt_ports as ports_of

from etchsizer import latch_report as R
from etchsizer import spec as S
from etchsizer.cells.latch import lat
from etchsizer.signoff import extract
from etchsizer.sim import models
from etchsizer.sim import ngspice as sim          # within(): the one tolerance rule

DECK = Path(__file__).parent / "cases" / "independent" / "latch_pincap.sp"
DECK_PORTS = ["D", "CK", "Q", "VPWR", "VGND", "VPB", "VNB"]
TOL = S.spec()["latch_report"]["cap_match"]
CAPS = ("d_rise", "d_fall", "clk_rise", "clk_fall")
OTHER_EDGE = {"d_rise": "d_fall", "d_fall": "d_rise", "clk_rise": "clk_fall", "clk_fall": "clk_rise"}
OTHER_PIN = {"d_rise": "clk_rise", "d_fall": "clk_fall", "clk_rise": "d_rise", "clk_fall": "d_fall"}
KIT = {cell.func: extract.kit_counterpart(cell) for cell in (lat(1), lat(0))}
SITE = S.spec()["template"]["site"]["width"]
OURS = {cell.name: cell for cell in (lat(1), lat(0))}
CELLS = [name for cell in OURS.values() for name in (cell.name, KIT[cell.func])]
PARTNER = {**{c.name: KIT[c.func] for c in OURS.values()}, **{KIT[c.func]: c.name for c in OURS.values()}}


def close(got: float, ref: float) -> bool:
    return sim.within(got, ref, TOL["rel"], TOL["abs"])


@pytest.fixture(scope="module")
def committed():
    return R.read_table(R.REPORT.read_text())


# --------------------------------------------------------------------------- the netlists
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """cell -> (extracted netlist, subckt, the GDS it was extracted from)."""
    root = tmp_path_factory.mktemp("latch_report")

    def make(name):
        rcx = extract.extract_cell(OURS[name], root) if name in OURS else extract.extract_kit_cell(name, root)
        return rcx.path, rcx.subckt, root / "rcx" / name / f"{name}.gds"
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CELLS, pool.map(make, CELLS)))


# --------------------------------------------------------------------------- independent deck
def wrapper(path: Path, subckt: str, folder: Path) -> tuple:
    """A subckt in the deck's port order (D CK Q ...), and the clock pin's active level."""
    ports = ports_of(path, subckt)
    clock = "GATE_N" if "GATE_N" in ports else "GATE"
    order = {"CK": clock}
    assert sorted(ports) == sorted(order.get(p, p) for p in DECK_PORTS), ports
    folder.mkdir(parents=True, exist_ok=True)
    wrap = folder / "wrapper.spice"
    by_role = {order.get(p, p): p for p in DECK_PORTS}
    wrap.write_text(f".include {Path(path).resolve()}\n.subckt indep_latch {' '.join(DECK_PORTS)}\n"
                    f"xl {' '.join(by_role[p] for p in ports)} {subckt}\n.ends indep_latch\n")
    return wrap, 0 if clock == "GATE_N" else 1


def independent_caps(path: Path, subckt: str, folder: Path) -> dict:
    """{figure: pF} for d_rise, d_fall and, for D held at 0 and at 1, ck{d}_rise, ck{d}_fall."""
    corner = S.corner(R.corner())
    ch, lib = S.spec()["characterisation"], S.spec()["liberty"]
    drive = int(subckt.rsplit("_", 1)[1])
    include, on = wrapper(path, subckt, folder)
    library, section = models.library(corner["name"])
    deck = string.Template(DECK.read_text()).substitute(
        lib=library, section=section, temp=corner["temp"], vdd=corner["vdd"], netlist=include,
        cell="indep_latch", on=on, t1=lib["settle"], window=lib["window"],
        ramp=ch["index_slew"][lib["pin_cap"]["slew_index"]] * ch["slew_derate"] / (ch["slew_upper"] - ch["slew_lower"]),
        load=ch["index_load"][lib["pin_cap"]["load_index"]] * drive, gmin=lib["gmin"])
    m = plain_ngspice.run(deck, folder, "indep")
    vdd = corner["vdd"]
    # Q at each window's end: D followed while transparent, D's level while the clock moves.
    levels = {"vqd_up": 1, "vqd_down": 0, "vqc0_first": 0, "vqc0_second": 0, "vqc1_first": 1, "vqc1_second": 1}
    for key, level in levels.items():
        assert abs(m[key] - level * vdd) <= ch["fo4_settle"] * vdd, (subckt, key, m[key])
    out = {"d_rise": m["qd_up"] / vdd, "d_fall": -m["qd_down"] / vdd}
    for d in (0, 1):
        # The clock starts at its active level: it leaves it first (falls for GATE, rises for GATE_N).
        first, second = m[f"qc{d}_first"] / vdd, m[f"qc{d}_second"] / vdd
        out[f"ck{d}_rise"], out[f"ck{d}_fall"] = (second, -first) if on else (first, -second)
    return {k: v * 1e12 for k, v in out.items()}


@pytest.fixture(scope="module")
def independent(netlists, tmp_path_factory):
    root = tmp_path_factory.mktemp("latch_indep")

    def run(name):
        path, subckt, _ = netlists[name]
        return independent_caps(path, subckt, root / name)
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CELLS, pool.map(run, CELLS)))


def worst_d(indep: dict) -> int:
    return max((0, 1), key=lambda d: indep[f"ck{d}_rise"] + indep[f"ck{d}_fall"])


def reference(indep: dict, d: int) -> dict:
    """The independent figures under the report's keys, the clock's at D held at `d`."""
    return {"d_rise": indep["d_rise"], "d_fall": indep["d_fall"],
            "clk_rise": indep[f"ck{d}_rise"], "clk_fall": indep[f"ck{d}_fall"]}


def states_apart(indep: dict) -> bool:
    """The two D states' clock figures can be told apart at the tolerance."""
    return any(not close(indep[f"ck0_{e}"], indep[f"ck1_{e}"]) for e in ("rise", "fall"))


# --------------------------------------------------------------------------- rows and sources
def test_report_holds_every_row(committed):
    assert list(committed) == CELLS
    for name, row in committed.items():
        want = "GATE" if name.endswith(("lat_p_1", "dlxtp_1")) else "GATE_N"
        assert row["clock pin"] == want, name


def lef_sites(name: str) -> int:
    text = Path(S.kit()["kit_lef"]).read_text()
    m = re.search(rf"MACRO {re.escape(name)}\n.*?SIZE\s+([\d.]+)\s+BY", text, re.S)
    return round(float(m.group(1)) / SITE)


def areaid_sites(gds: Path, name: str) -> int:
    """Our drawing's width from its areaid.sc shape (the report takes the drawing's width)."""
    cell = next(c for c in gdstk.read_gds(str(gds)).cells if c.name == name)
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == S.layer("areaid_sc")]
    width = max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)
    return round(width / SITE)


def test_sites(committed, netlists):
    for name, row in committed.items():
        if name in OURS:
            assert row["sites"] == areaid_sites(netlists[name][2], name), name
        else:
            assert row["sites"] == lef_sites(name), name


def test_area_is_sites_times_the_site(committed):
    row_height = S.spec()["template"]["row_height"]
    for name, row in committed.items():
        assert row["area"] == pytest.approx(row["sites"] * SITE * row_height, abs=5e-4), name


# --------------------------------------------------------------------------- devices
def independent_devices(path: Path, subckt: str, clock: str) -> dict:
    """Count and widths from the netlist text: every X line of a sky130_fd_pr__ FET model; a gate
    node is on the clock net when its name, less Magic's RC sub-node suffix (.t3, .n0), is the pin."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\b.*?$(.*?)^\.ends", text, re.S | re.M | re.I).group(1)
    count, total, gated = 0, 0.0, 0.0
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or not any(w.startswith("sky130_fd_pr__") for w in words):
            continue
        width = float(re.search(r"\bw='?([\d.]+)", line).group(1))
        mult = re.search(r"\sm='?(\d+)", line)
        copies = int(mult.group(1)) if mult else 1
        count += copies
        total += width * copies
        if re.sub(r"\.[tn]\d+$", "", words[2]) == clock:
            gated += width * copies
    return {"devices": count, "total_w": round(total, 3), "gate_w": round(gated, 3)}


def test_device_count_and_widths(committed, netlists):
    for name, row in committed.items():
        path, subckt, _ = netlists[name]
        got = {k: row[k] for k in ("devices", "total_w", "gate_w")}
        assert got == independent_devices(path, subckt, row["clock pin"]), name


def test_device_parse_sees_a_wrong_clock_pin(committed, netlists):
    """The clock-gate width is not every gate's: D's differs from the clock's on our cells."""
    for name in OURS:
        path, subckt, _ = netlists[name]
        assert independent_devices(path, subckt, "D")["gate_w"] != committed[name]["gate_w"], name


# --------------------------------------------------------------------------- capacitances
def test_every_capacitance_matches_the_independent_deck(committed, independent):
    bad, worst = [], 0.0
    for name, row in committed.items():
        ref = reference(independent[name], row["clk_d"])
        for key in CAPS:
            worst = max(worst, abs(row[key] / ref[key] - 1))
            if not close(row[key], ref[key]):
                bad.append((name, key, row[key], ref[key]))
    print(f"\nworst relative difference report vs independent deck: {worst:.5f}")
    assert bad == []


def test_reported_d_state_is_the_worst(committed, independent):
    """The clock's D state is the one with the larger charge, unless the two cannot be told apart."""
    for name, row in committed.items():
        if states_apart(independent[name]):
            assert row["clk_d"] == worst_d(independent[name]), name


def wrong_values(committed: dict, name: str, key: str) -> dict:
    row = committed[name]
    wrong = {"x2": 2 * row[key], "x0.5": row[key] / 2, "other edge": row[OTHER_EDGE[key]],
             "other pin": row[OTHER_PIN[key]], "other cell": committed[PARTNER[name]][key]}
    return wrong


def test_wrong_figures_would_be_caught(committed, independent):
    """x2, x0.5, the other pin and the partner cell fail for every figure; the other edge and the
    milder D state fail wherever the deck tells them apart (rise and fall of a pin whose charge
    settles back to its start are equal: there a swap is no error)."""
    missed, alike = [], []
    for name, row in committed.items():
        indep = independent[name]
        ref = reference(indep, row["clk_d"])
        for key in CAPS:
            for what, value in wrong_values(committed, name, key).items():
                if close(value, ref[key]):
                    told_apart = not close(ref[OTHER_EDGE[key]], ref[key])
                    (missed if what != "other edge" or told_apart else alike).append((name, key, what))
        if states_apart(indep):
            mild = reference(indep, 1 - worst_d(indep))
            hits = [k for k in ("clk_rise", "clk_fall") if close(mild[k], ref[k])]
            if len(hits) == 2:
                missed.append((name, "clk", "milder D state"))
    print(f"\nedges alike (a swap is no error): {alike}")
    assert missed == []


@pytest.mark.parametrize("side", [+1, -1])
def test_tolerance_edges(side):
    """max(rel, abs): just past (0.1 %) each side fails, just inside passes, in both regimes."""
    for ref in (TOL["abs"] / TOL["rel"] * 4, TOL["abs"] / TOL["rel"] / 4):
        limit = max(TOL["rel"] * ref, TOL["abs"])
        assert close(ref + side * limit * 0.999, ref)
        assert not close(ref + side * limit * 1.001, ref)


def test_a_doubled_and_a_halved_report_figure_fail(committed, independent):
    text = R.REPORT.read_text()
    name = CELLS[0]
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {name} |"))
    parts = line.split("|")
    d_rise, clk_fall = 7, 10                 # columns after the leading empty field
    parts[d_rise] = f" {float(parts[d_rise]) * 2:.3f} "
    parts[clk_fall] = f" {float(parts[clk_fall]) / 2:.3f} "
    bad = R.read_table(text.replace(line, "|".join(parts)))[name]
    ref = reference(independent[name], committed[name]["clk_d"])
    assert bad["d_rise"] == pytest.approx(2 * committed[name]["d_rise"])
    assert not close(bad["d_rise"], ref["d_rise"])
    assert not close(bad["clk_fall"], ref["clk_fall"])


# --------------------------------------------------------------------------- regeneration, kit
def test_committed_report_regenerates(tmp_path):
    """What the report step writes, rebuilt: the same text and the same plot to the byte."""
    text, _ = R.build(tmp_path)
    assert text == R.REPORT.read_text()
    assert (tmp_path / R.PLOT.name).read_bytes() == R.PLOT.read_bytes()


def test_unknown_kit_is_one_line(monkeypatch):
    env = {**os.environ, "ES_KIT": "nokit"}
    proc = subprocess.run([sys.executable, "-m", "etchsizer", "report"], capture_output=True, text=True,
                          env=env, cwd=S.REPO, stdin=subprocess.DEVNULL)
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 1 and proc.stdout == "" and len(lines) == 1, proc.stderr
    assert lines[0].startswith("etchsizer report: unknown process kit 'nokit'"), lines
    monkeypatch.setenv("ES_KIT", "nokit")
    with pytest.raises(S.SpecError) as err:
        R.pairs()
    assert "'nokit'" in str(err.value) and "\n" not in str(err.value)


# --------------------------------------------------------------------------- the census and the bench
CASE = Path(__file__).parent / "cases" / "latch" / "rc_gate.spice"


def test_census_follows_resistors_not_names():
    """CK gates X0 (CK.n0) and X1 (n7, two resistors away); X3 hangs on CK by a capacitor only;
    X4 is two fingers by m=."""
    from etchsizer.signoff import devices
    census = devices.census(CASE, "rc_gate", "CK")
    assert (census.count, census.total_w, census.gate_w) == (6, round(0.42 + 0.64 + 0.36 + 1 + 2 * 0.42, 6),
                                                               round(0.42 + 0.64, 6))
    assert devices.census(CASE, "rc_gate", "D").gate_w == round(2 * 0.42, 6)


def test_census_refuses_a_port_shorting_resistor(tmp_path):
    from etchsizer.signoff import devices
    bad = tmp_path / "short.spice"
    bad.write_text(CASE.read_text().replace("R1 CK.n0 n7 40.2", "R1 CK.n0 D 40.2"))
    with pytest.raises(devices.DeviceError, match="shorts ports"):
        devices.census(bad, "rc_gate", "CK")


def test_bench_refuses_a_latch_with_d_and_gate_swapped(netlists, tmp_path):
    """The planted fault: D and GATE exchanged between the bench and the cell. Q does not follow
    the ramp the bench calls data, so no capacitance comes out."""
    from etchsizer.cell import Latch
    from etchsizer.sim import pincap
    path, subckt, _ = netlists[CELLS[0]]
    ports = extract.read_rcx(path, subckt).ports
    swapped = Latch(data="GATE", enable="D", active=1, output="Q")
    with pytest.raises(pincap.PinCapError, match="not settled at the latch's levels"):
        pincap.measure(path, subckt, ports, swapped, R.corner(), tmp_path)


# --------------------------------------------------------------------------- the bench's tables
BENCH_CORNERS = list(S.spec()["latch_report"]["corners"])
TIMING = ["dq_rise", "dq_fall", "clk_q_rise", "clk_q_fall", "clk_q_imbalance",
          "setup_rise", "setup_fall", "hold_rise", "hold_fall"]
BENCH_CAPS = ["d_cap_rise", "d_cap_fall", "clk_cap_rise", "clk_cap_fall"]
STAGES = ["clock", "data", "cell", "load"]
CYCLES = ["0->0", "0->1", "1->1", "1->0"]
ENERGY = [f"energy {tr} {s}" for tr in CYCLES for s in STAGES + ["stages"]]
PRINTED = {"ps": 0.05e-3, "fF": 0.0005e-3, "fJ": 0.005e-3}        # half the last printed digit, in spec units


@pytest.fixture(scope="module")
def bench_figures():
    return R.read_bench(R.REPORT.read_text())


def test_bench_tables_read_back_whole(bench_figures):
    """Every cell at every corner with every figure, and nothing else; one row per cell and corner."""
    want = {(c, k, f) for c in CELLS for k in BENCH_CORNERS for f in TIMING + BENCH_CAPS + ENERGY}
    assert set(bench_figures) == want
    text = R.REPORT.read_text()
    from etchsizer.markdown import table_rows
    for head, rows in ((R.TIMING_HEAD, len(CELLS) * len(BENCH_CORNERS)), (R.CAPS_HEAD, len(CELLS) * len(BENCH_CORNERS)),
                       (R.ENERGY_HEAD, len(CELLS) * len(BENCH_CORNERS) * len(CYCLES))):
        assert len(table_rows(text, head)) == rows, head


def test_bench_figures_are_in_spec_units_and_consistent(bench_figures):
    """Read back in ns, pF and pJ; the imbalance is rise minus fall and `stages` the sum of the four, to
    the printed rounding; a latch's cycles that move D cost more than those that hold it."""
    for c in CELLS:
        for k in BENCH_CORNERS:
            f = lambda name: bench_figures[(c, k, name)]
            assert 0.01 < f("dq_rise") < 2 and 0.01 < f("clk_q_fall") < 2                 # ns
            assert 1e-4 < f("d_cap_rise") < 1e-2                                            # pF
            assert abs(f("clk_q_imbalance") - (f("clk_q_rise") - f("clk_q_fall"))) <= 3 * PRINTED["ps"] + 1e-12
            for tr in CYCLES:
                parts = sum(f(f"energy {tr} {s}") for s in STAGES)
                assert abs(f(f"energy {tr} stages") - parts) <= 5 * PRINTED["fJ"] + 1e-12, (c, k, tr)
            assert min(f("energy 0->1 stages"), f("energy 1->0 stages")) > max(f("energy 0->0 stages"),
                                                                               f("energy 1->1 stages"))


def test_slow_corner_is_slower(bench_figures):
    """The corners are not swapped: every cell's D-Q and Clk-Q are longer at the slow corner."""
    typical, slow = BENCH_CORNERS[0], BENCH_CORNERS[-1]
    for c in CELLS:
        for name in ("dq_rise", "dq_fall", "clk_q_rise", "clk_q_fall"):
            assert bench_figures[(c, slow, name)] > bench_figures[(c, typical, name)], (c, name)


def test_a_row_short_of_a_column_is_refused():
    text = R.REPORT.read_text()
    line = next(ln for ln in text.splitlines() if ln.startswith(f"| {CELLS[0]} | {BENCH_CORNERS[0]} | ")
                and text.index(ln) > text.index(R.TIMING_HEAD))
    short = text.replace(line, line.rsplit("|", 2)[0] + "|")
    with pytest.raises(S.SpecError, match="cells"):
        R.read_bench(short)


def test_fault_table_shows_the_setup_rise():
    """Both of our latches at the report corner, on the schematic: the halved input stage's setup exceeds
    the normal cell's by more than the bench's resolution, both D edges, and the change column is the
    difference of the two printed setups to the printed rounding."""
    from etchsizer.cells import faults
    got = R.read_faults(R.REPORT.read_text())
    assert {(c, k) for c, k, _ in got} == {(name, R.corner()) for name in OURS}
    for name in OURS:
        for edge in ("rise", "fall"):
            f = lambda what: got[(name, R.corner(), f"setup_{edge}{what}")]
            assert f(" change") > faults.setup_resolution(), (name, edge)
            assert abs(f(" change") - (f(" halved") - f(""))) <= 3 * PRINTED["ps"] + 1e-12


def test_the_plot_is_referenced_and_committed():
    text = R.REPORT.read_text()
    assert f"]({R.PLOT.name})" in text
    assert R.PLOT.read_bytes().startswith(b"\x89PNG")


# --------------------------------------------------------------------------- the bench's tables, independently
def indep_key(figure: str) -> str:
    """The independent deck's name of a report figure ('energy 0->1 clock' -> 'energy_0->1_clock')."""
    return figure.replace(" ", "_") if figure.startswith("energy ") else figure


def printed_close(figure: str, got: float, ref: float, unit: str) -> bool:
    """cse_bench.indep_match of the figure's kind, its absolute part widened by half the report's last
    printed digit (the report rounds; the deck does not)."""
    t = cse_checks.TOL[cse_checks.KIND[indep_key(figure)]]
    return sim.within(got, ref, t["rel"], t["abs"] + PRINTED[unit])


def unit_of(figure: str) -> str:
    return "fJ" if figure.startswith("energy ") else "fF" if "cap" in figure else "ps"


def report_mismatches(report: dict, indep: dict) -> list:
    return [k for k in sorted(report) if (k[0], k[1], indep_key(k[2])) not in indep
            or not printed_close(k[2], indep[(k[0], k[1], indep_key(k[2]))], report[k], unit_of(k[2]))]


@pytest.fixture(scope="module")
def indep_bench(cse_runs):
    return cse_runs[2]


def test_every_bench_figure_in_the_report_matches_the_independent_deck(bench_figures, indep_bench):
    """Every timing, capacitance and energy figure the report prints for every cell and corner, against
    tests/independent_cse.py's decks (the same ones that check the bench itself)."""
    assert {(c, k) for c, k, _ in bench_figures} <= {(c, k) for c, k, _ in indep_bench}
    assert report_mismatches(bench_figures, indep_bench) == []


def test_wrong_report_figures_fail_the_independent_check(bench_figures, indep_bench):
    """Twice, half, the other corner's and (where the deck tells them apart) the other edge's figure in
    place of a printed one fail; the wrong values that coincide with the right one are the bench check's
    named pairs (tests/cse_checks.py CLOSE_PAIRS)."""
    named = {}
    for (c, k, f), v in bench_figures.items():
        key = (c, k, indep_key(f))
        got = indep_bench[key]
        wrong = {"x2": 2 * v, "x0.5": v / 2}
        wrong.update({f"{o} figure": bench_figures[(c, o, f)] for o in BENCH_CORNERS if o != k})
        for what, value in wrong.items():
            if cse_checks.coincides(key, what, indep_bench) or below_print(key, v, value):
                named[key] = what
                continue
            assert not printed_close(f, got, value, unit_of(f)), (key, what, value, got)
    assert all(cse_checks.idle_leakage(f) for _, _, f in named), named


def below_print(key: tuple, value: float, wrong: float) -> bool:
    """An idle supply's leakage in a held cycle (a few aJ) printed within the report's last digit: twice
    or half of it prints as the same digits, and so cannot be told from it."""
    t = cse_checks.TOL["energy"]
    return cse_checks.idle_leakage(key[2]) and abs(wrong - value) <= t["abs"] + PRINTED["fJ"]


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_one_printed_figure_just_past_its_limit_is_the_only_mismatch(bench_figures, indep_bench, sign):
    """A report equal to the deck but one figure of one cell at one corner 0.1 % past its widened limit:
    that figure alone fails; 0.1 % inside, nothing does."""
    report = {k: indep_bench[(k[0], k[1], indep_key(k[2]))] for k in bench_figures}
    for key in [next(k for k in sorted(report) if k[2] == f) for f in ("setup_fall", "clk_cap_rise", "energy 1->0 cell")]:
        t = cse_checks.TOL[cse_checks.KIND[indep_key(key[2])]]
        for factor, want in ((1.001, [key]), (0.999, [])):
            planted = dict(report)
            planted[key] = at_limit(report[key], sign, factor, t["rel"], t["abs"] + PRINTED[unit_of(key[2])])
            assert report_mismatches(planted, indep_bench) == want, (key, factor)


def at_limit(deck: float, sign: int, factor: float, rel: float, abs_: float) -> float:
    """The printed figure r, on the `sign` side of the deck's value, with |deck - r| = factor x the
    limit the check applies, max(rel |r|, abs_): the limit is taken at the printed figure, so the
    relative regime solves for r (r = deck / (1 - sign factor rel)) rather than stepping from deck."""
    by_rel = deck / (1 - sign * factor * rel) if deck >= 0 else deck / (1 + sign * factor * rel)
    if rel * abs(by_rel) >= abs_:
        return by_rel
    return deck + sign * factor * abs_


# --------------------------------------------------------------------------- the fault table, independently
@pytest.fixture(scope="module")
def indep_faults(tmp_path_factory):
    """{(latch, corner, 'setup_rise' | 'setup_rise halved' | ...): ns}: tests/independent_cse.py's own
    sweep and search on the schematic of each latch and of its halved input stage, at the report
    corner, over the faults' sweep (from faults.sweep_first)."""
    from etchsizer.cells import faults
    from etchsizer.views import liberty as lb
    folder = tmp_path_factory.mktemp("indep_faults")
    ref = I.reference_inverter(folder / "reference")
    corner = R.corner()
    slope = I.fo4_slope(corner, ref, folder / "fo4")

    def latch_of(record, name):
        d = lb.dut(record, folder / name, "schematic")
        lt = record.latch
        return I.Latch(record.name, Path(d.netlist), d.subckt, tuple(ports_of(d.netlist, d.subckt)),
                       lt.data, lt.enable, lt.active, lt.output)
    jobs = [(cell, what, latch_of(rec, f"{cell.func}{what.replace(' ', '_')}"))
            for cell in OURS.values() for what, rec in (("", cell), (" halved", faults.halved_input_stage(cell)))]

    def run(job):
        cell, what, lt = job
        got = I.point_figures(lt, ref, corner, slope, folder / "runs" / f"{cell.func}{what.replace(' ', '_')}",
                              first=S.spec()["faults"]["sweep_first"])
        return {(cell.name, corner, f"setup_{e}{what}"): got[f"setup_{e}"] for e in ("rise", "fall")}
    out = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for got in pool.map(run, jobs):
            out.update(got)
    return out


def test_fault_table_matches_the_independent_deck(indep_faults):
    """Each setup of the fault table (normal and halved, both D edges, both latches) within the
    constraint tolerance widened by the printed rounding; the change column within twice that; the
    halved figure in place of the normal one, and half or twice a figure, fail."""
    got = R.read_faults(R.REPORT.read_text())
    t = cse_checks.TOL["constraint"]
    close_ = lambda a, b, n=1: sim.within(a, b, n * t["rel"], n * (t["abs"] + PRINTED["ps"]))
    for (name, corner, figure), value in got.items():
        if figure.endswith(" change"):
            base = figure[:-len(" change")]
            ref = indep_faults[(name, corner, f"{base} halved")] - indep_faults[(name, corner, base)]
            assert close_(value, ref, 2), (name, figure, value, ref)
            continue
        ref = indep_faults[(name, corner, figure)]
        assert close_(value, ref), (name, figure, value, ref)
        for wrong in (2 * value, value / 2):
            assert not close_(wrong, ref), (name, figure, wrong, ref)
        if not figure.endswith(" halved"):
            assert not close_(got[(name, corner, f"{figure} halved")], ref), (name, figure)
