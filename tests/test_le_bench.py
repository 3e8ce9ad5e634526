"""The logical-effort chain bench: the schematic inverter's chain at tt (delays and energy grow
with h, nearly linearly; its h = 4 point agrees with the FO4 bench), the deck of a plain NAND2
subcircuit (tests/cases/le/nand2.spice) with its side input tied, and the one-line refusals of a
missing tie or an unknown pin.
Two ngspice runs in all (the chain and the FO4 bench, side by side)."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from etchsizer import spec as S
from etchsizer.cells.inv import inv
from etchsizer.le import bench, fit
from etchsizer.schematic import netlist
from etchsizer.sim import fo4
from etchsizer.sim import ngspice as sim

NAND2 = Path(__file__).parent / "cases" / "le" / "nand2.spice"
TINV = Path(__file__).parent / "cases" / "le" / "tinv.spice"
NAND2_PORTS = "A B Y VPWR VGND VPB VNB".split()      # as written in that file
CELL = "es_sc_hd__inv_1"
CORNER = "tt"
LE = S.spec()["le"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("le_bench")
    net = netlist.write(inv(1), root / f"{CELL}.spice")
    with ThreadPoolExecutor(max_workers=2) as pool:
        chain = pool.submit(bench.run_chain, net, CELL, CORNER, "A", {}, root / "chain")
        ref = pool.submit(fo4.fo4, net, CELL, CORNER, root / "fo4")
        return {"chain": chain.result(), "fo4": ref.result(), "net": net}


def test_report_the_inverter(runs):
    c = runs["chain"]
    tau, p_inv = fit.tau_from_inverter(c)
    print(f"\n{CELL} schematic at {CORNER}: {c['seconds']:.2f} s; tau {tau * 1e3:.3f} ps, p_inv {p_inv:.4f}, "
          f"c_in {c['c_in'] * 1e3:.4f} fF")
    print(f"{'h':>3} {'tLH ps':>8} {'tHL ps':>8} {'E_rise fJ':>10} {'E_fall fJ':>10} {'E fJ':>8}")
    for i, h in enumerate(c["h"]):
        print(f"{h:3d} {c['delay_rise'][i] * 1e3:8.3f} {c['delay_fall'][i] * 1e3:8.3f} "
              f"{c['energy_rise'][i] * 1e3:10.4f} {c['energy_fall'][i] * 1e3:10.4f} {c['energy'][i] * 1e3:8.4f}")
    assert c["h"] == LE["fanouts"]
    assert tau > 0 and p_inv > 0


# ---------------------------------------------------------------- the inverter's chain

def increasing(values) -> bool:
    return all(b > a for a, b in zip(values, values[1:]))


def test_delays_rise_with_h(runs):
    c = runs["chain"]
    assert increasing(c["delay_rise"]) and increasing(c["delay_fall"])
    # the inverter's p fet is narrower than twice its n fet: the output rises slower
    assert all(r > f for r, f in zip(c["delay_rise"], c["delay_fall"]))


@pytest.mark.parametrize("edge", ["rise", "fall", "mean"])
def test_delays_are_nearly_linear_in_h(runs, edge):
    c = runs["chain"]
    delays = fit.mean_delay(c) if edge == "mean" else c[f"delay_{edge}"]
    assert fit.nonlinear(fit.fit_line(c["h"], delays)) is None


def test_energy_grows_with_h_and_c_in_is_positive(runs):
    c = runs["chain"]
    assert increasing(c["energy"]) and increasing(c["energy_rise"])
    assert c["c_in"] > 0 and c["c_in_rise"] > 0 and c["c_in_fall"] > 0
    # the input charge that flows in on the rise flows out on the fall
    assert c["c_in_rise"] == pytest.approx(c["c_in_fall"], rel=0.01)


# ---------------------------------------------------------------- against the FO4 bench

def test_h4_agrees_with_the_fo4_bench(runs):
    assert bench.fo4_mismatches(runs["chain"], runs["fo4"]) == []


def moved(chain: dict, key: str, value: float) -> dict:
    out = {k: list(v) if isinstance(v, list) else v for k, v in chain.items()}
    if key == "cap":
        out["c_in"] = value
    else:
        out[key][out["h"].index(S.spec()["characterisation"]["fo4_fanout"])] = value
    return out


@pytest.mark.parametrize("key", ["delay_rise", "delay_fall", "cap"])
@pytest.mark.parametrize("side", [1, -1])
def test_fo4_tolerance_just_inside_and_just_past(runs, key, side):
    ref, rel = runs["fo4"][key], LE["fo4_match_rel"]
    inside = moved(runs["chain"], key, ref * (1 + side * 0.99 * rel))
    past = moved(runs["chain"], key, ref * (1 + side * 1.01 * rel))
    assert not [m for m in bench.fo4_mismatches(inside, runs["fo4"]) if m.startswith(key)]
    assert [m for m in bench.fo4_mismatches(past, runs["fo4"]) if m.startswith(key)]


def test_swapped_edges_do_not_match_the_fo4_bench(runs):
    c = runs["chain"]
    swapped = dict(c, delay_rise=c["delay_fall"], delay_fall=c["delay_rise"])
    bad = " ".join(bench.fo4_mismatches(swapped, runs["fo4"]))
    assert "delay_rise" in bad and "delay_fall" in bad


# ---------------------------------------------------------------- the settle check

def test_an_unsettled_node_raises(runs, monkeypatch, tmp_path):
    """The run's own measures, with one settle probe moved just past the spec's margin."""
    folder = Path(runs["chain"]["folder"])
    measures = sim.parse_measures((folder / "chain.log").read_text())
    vdd = sim.supply(CORNER)
    margin = S.spec()["characterisation"]["fo4_settle"] * vdd
    probe = f"settle_h{LE['fanouts'][-1]}_y_rise"
    assert probe in measures

    def run_with(volts):
        fake = sim.Result(dict(measures, **{probe: volts}), tmp_path, 0.0, "")
        monkeypatch.setattr(bench.sim, "run", lambda *a, **k: fake)
        return bench.run_chain(runs["net"], CELL, CORNER, "A", {}, tmp_path)

    assert run_with(vdd - 0.99 * margin)["h"] == LE["fanouts"]
    with pytest.raises(sim.SimError, match="has not settled"):
        run_with(vdd - 1.01 * margin)


# ---------------------------------------------------------------- a deck of a multi-input stage

def instances(deck: str, subckt: str) -> list[list[str]]:
    """Nets of every instance of `subckt` or a scaled copy of it, in its port order."""
    pattern = re.compile(rf"^x\S+ (.*) {subckt}(__x\d+)?$", re.M | re.I)
    return [m.group(1).split() for m in pattern.finditer(deck)]


def test_nand2_deck_ties_the_side_input_everywhere():
    deck = bench.chain_deck(NAND2, "le_nand2", CORNER, "A", {"B": "vdd"})
    placed = instances(deck, "le_nand2")
    fanouts = LE["fanouts"]
    # per h: drivers (1, dummies and their load if h > 1), the measured stage, the load groups
    per_h = [LE["chain_drivers"] * (3 if h > 1 else 1) + 1 + LE["chain_loads"] for h in fanouts]
    assert len(placed) == sum(per_h)
    nets = [dict(zip(NAND2_PORTS, conn)) for conn in placed]
    assert all(n["B"] == "vdd" and n["VGND"] == "0" and n["VPB"] == "vdd" for n in nets)
    measured = [n for n in nets if n["VPWR"] != "vdd"]
    assert [n["VPWR"] for n in measured] == [f"h{h}_vdd" for h in fanouts]
    assert [n["A"] for n in measured] == [f"h{h}_a" for h in fanouts]
    assert deck.count(".tran") == 1 and len(re.findall(r"^vsrc ", deck, re.M)) == 1


def test_a_clocked_stage_takes_both_tie_levels():
    deck = bench.chain_deck(TINV, "le_tinv", CORNER, "A", {"CLK": "vdd", "CLKB": "0"})
    nets = [dict(zip(["A", "CLK", "CLKB", "Y"], conn)) for conn in instances(deck, "le_tinv")]
    assert nets and all(n["CLK"] == "vdd" and n["CLKB"] == "0" for n in nets)


@pytest.mark.parametrize("pin_in, ties, why", [
    ("A", {}, "B have no tie"),
    ("A", {"C": "vdd"}, "no pin 'C'"),
    ("Z", {"B": "vdd"}, "no pin 'Z'"),
    ("A", {"B": "1.8"}, "a tie is one of"),
    ("A", {"B": "vdd", "A": "0"}, "cannot be tied"),
    ("A", {"B": "vdd", "VPWR": "0"}, "cannot be tied"),
])
def test_missing_tie_or_unknown_pin_is_one_line(pin_in, ties, why):
    with pytest.raises(bench.ChainError, match=why) as err:
        bench.chain_deck(NAND2, "le_nand2", CORNER, pin_in, ties)
    assert isinstance(err.value, S.EtchError) and "\n" not in str(err.value)


def test_unknown_subckt_and_output_are_one_line():
    for args in (("le_nosuch", "A"), ("le_nand2", "A")):
        kwargs = {"pin_out": "Q"} if args[0] == "le_nand2" else {}
        with pytest.raises(S.EtchError) as err:
            bench.chain_deck(NAND2, args[0], CORNER, args[1], {"B": "vdd"}, **kwargs)
        assert "\n" not in str(err.value)


def test_cin_fanout_outside_the_fanouts_is_refused(monkeypatch):
    monkeypatch.setitem(S.spec()["le"], "cin_fanout", 3)
    with pytest.raises(S.SpecError, match="cin_fanout"):
        bench.chain_deck(NAND2, "le_nand2", CORNER, "A", {"B": "vdd"})
