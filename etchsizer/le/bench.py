"""The logical-effort chain bench, set up as Digital System Clocking, ch. 7, LE Characterization Setup for Static Gates.

For every fanout h of spec `le.fanouts`, one chain in the same deck, all fed by one ideal ramp:

    ramp -> S1 -> S2 -> [sense] -> DUT -> h copies -> h*h copies
            |     |
            h-1 dummies (one scaled copy), loaded by (h-1)*h copies

S1, S2 (`le.chain_drivers` of them) are stages of the measured kind, each driving h copies of
the next: one goes on, the other h-1 are dummies carrying their own fanout-h load. So the
measured input sees the slope of its own kind at the same h (the chapter's equal slopes), and
its output drives an inverter-chain-like load of its own kind (`le.chain_loads` groups), so the
Miller charge of a switching load is in the figure. Side inputs are tied at their
non-controlling level (`ties`: a NAND2's B at vdd, a clocked inverter's CLK at vdd, CLKB at 0).

The measured stage has its own VPWR source, so the energy read is its own: the charge its VPWR
delivers over each output edge's window times VDD (VPB stays on the common supply; over a whole
cycle the well's charge nets to zero, so the mean per transition is the stage's energy).
energy_fall is small and may be negative: as the input rises, the p gate's charge flows back into
VPWR (inv_1: -1.8 fJ at tt); it is drawn again on the input's fall, so the mean holds. The
input capacitance is read at h = `le.cin_fanout` as fo4 reads it: C = Q / V from the charge
through a 0 V sense source over a whole input edge. Every h and both edges run in one ngspice
session with one thread and one transient. Stages are inverting, as every logical-effort stage
is. Groups of copies, the port order read from the .subckt line, the thresholds and the settle
check are the FO4 bench's (etchsizer.sim.fo4).
"""
from __future__ import annotations

from pathlib import Path

from .. import spec as S
from ..sim import fo4
from ..sim import ngspice as sim

TIE_LEVELS = ("vdd", "0")
EDGES = ("rise", "fall")


class ChainError(fo4.BenchError):
    """The netlist, pins or ties given to the chain bench do not fit it."""


def _le() -> dict:
    return S.spec()["le"]


# ---------------------------------------------------------------- pins and ties

def _checked_ties(ports: list[str], subckt: str, pin_in: str, pin_out: str, ties: dict) -> dict:
    """Every input other than the measured one tied to vdd or 0, and nothing else: a floating
    side input or a tie on a pin the cell lacks is the caller's mistake, said in one line."""
    sup = {p.upper() for p in S.spec()["library"]["supplies"].values()}
    have = {p.upper(): p for p in ports}
    for pin in (pin_in, pin_out, *ties):
        if pin.upper() not in have:
            raise ChainError(f"{subckt} has no pin '{pin}' (its ports: {' '.join(ports)})")
    for pin, level in ties.items():
        if pin.upper() in sup | {pin_in.upper(), pin_out.upper()}:
            raise ChainError(f"{subckt}: '{pin}' is a supply or the measured pin; it cannot be tied")
        if level not in TIE_LEVELS:
            raise ChainError(f"{subckt}: tie of '{pin}' is '{level}'; a tie is one of {TIE_LEVELS}")
    taken = sup | {pin_in.upper(), pin_out.upper()} | {p.upper() for p in ties}
    loose = [p for p in ports if p.upper() not in taken]
    if loose:
        raise ChainError(f"{subckt}: pin(s) {' '.join(loose)} have no tie; give each 'vdd' or '0' "
                         f"(its non-controlling level)")
    return dict(ties)


# ---------------------------------------------------------------- the deck

def _prefix(h: int) -> str:
    return f"h{h}"


def _chain(deck: fo4.Deck, h: int) -> None:
    """Instances of the chain at fanout h; its nets are named h<h>_*, its input is n0."""
    p = _prefix(h)
    drivers = _le()["chain_drivers"]
    for k in range(1, drivers + 1):
        net_in = "n0" if k == 1 else f"{p}_n{k-1}"
        deck.cell(net_in, f"{p}_n{k}", tag=f"{p}_drv{k}")
        if h > 1:
            deck.cell(f"{p}_n{k}", f"{p}_dm{k}", copies=h - 1, tag=f"{p}_dum{k}")
            deck.cell(f"{p}_dm{k}", f"{p}_dml{k}", copies=(h - 1) * h, tag=f"{p}_dumload{k}")
    deck.cell(f"{p}_a", f"{p}_y", tag=f"{p}_dut", power=f"{p}_vdd")
    net, copies = f"{p}_y", 1
    for k in range(1, _le()["chain_loads"] + 1):
        copies *= h
        deck.cell(net, f"{p}_ld{k}", copies=copies, tag=f"{p}_load{k}")
        net = f"{p}_ld{k}"


def _sources(h: int, vdd: float) -> list[str]:
    """The measured stage's own supply and the 0 V sense source in series with its input."""
    p = _prefix(h)
    return [f"v{p}_vdd {p}_vdd 0 {sim.num(vdd)}",
            f"v{p}_sense {p}_n{_le()['chain_drivers']} {p}_a 0"]


def times() -> dict:
    """Source edges and stop time (ns, deck-ready strings) from spec le."""
    return fo4.source_times(edge=_le()["source_edge"], half=_le()["half_period"])


def _step_lines(stop: str) -> list[str]:
    """The Liberty deck's step control (spec `liberty`): the step adapts to each edge. On
    inv_1's chains at tt it gives a fixed 0.5 ps step's delays within 0.02 ps, energies and
    C_in within 0.01 %, in 1.35 s against 2.25 s at fo4's 1 ps step and 3.9 s at 0.5 ps."""
    lib = S.spec()["liberty"]
    return [f".option klu chgtol={sim.num(lib['chgtol'])} trtol={sim.num(lib['trtol'])}",
            f".tran {sim.num(lib['max_step'])}n {stop}n"]


def chain_deck(netlist: Path, subckt: str, corner: str, pin_in: str, ties: dict,
               pin_out: str = "Y", library: tuple | None = None) -> str:
    """The deck of every chain of spec le.fanouts for `subckt`'s input `pin_in` at `corner`."""
    le = _le()
    if le["cin_fanout"] not in le["fanouts"]:
        raise S.SpecError(f"le.cin_fanout {le['cin_fanout']} is not one of le.fanouts {le['fanouts']}")
    order = fo4.ports(netlist, subckt)
    ties = _checked_ties(order, subckt, pin_in, pin_out, ties)
    deck = fo4.Deck(subckt, order, pin_in, pin_out, ties=ties)
    vdd = sim.supply(corner)
    for h in le["fanouts"]:
        _chain(deck, h)
    t = times()
    return "\n".join([
        f"* logical-effort chain bench of {subckt} pin {pin_in} (ties {ties}) from {netlist}, "
        f"corner {corner}, h = {le['fanouts']}",
        sim.corner_header(corner, library),
        f".include {Path(netlist).resolve()}",
        *(fo4.scaled_subckt(netlist, subckt, n) for n in sorted(deck.scales) if n > 1),
        f"vdd vdd 0 {sim.num(vdd)}",
        fo4.source_line("n0", vdd, t),
        *(line for h in le["fanouts"] for line in _sources(h, vdd)),
        *deck.lines,
        *_step_lines(t["stop"]),
        *(line for h in le["fanouts"] for line in _measures(h, vdd, t)),
        ".end",
    ])


OUT_EDGE = {"rise": "fall", "fall": "rise"}     # logical-effort stages invert


def _measures(h: int, vdd: float, t: dict) -> list[str]:
    """Delays and supply charge named by the output edge; the input charge (at le.cin_fanout)
    and the settle probes by the input edge, over the input edge's window. The stages invert:
    with an even number of drivers the measured input rises first."""
    p = _prefix(h)
    mid = sim.num(S.spec()["characterisation"]["delay_threshold"] * vdd)
    windows = fo4.edge_windows(t, dut_in_rises_first=_le()["chain_drivers"] % 2 == 0)
    lines = []
    for edge_in, edge_out in OUT_EDGE.items():
        begin, end = windows[edge_in]
        lines += [f".meas tran delay_{edge_out}_{p} trig v({p}_a) val={mid} {edge_in}=1 "
                  f"targ v({p}_y) val={mid} {edge_out}=1",
                  f".meas tran qdd_{edge_out}_{p} integ i(v{p}_vdd) from={begin}n to={end}n"]
        if h == _le()["cin_fanout"]:
            lines.append(f".meas tran qin_{edge_in}_{p} integ i(v{p}_sense) from={begin}n to={end}n")
        lines += [f".meas tran settle_{p}_{node}_{edge_in} find v({p}_{node}) at={end}n"
                  for node in ("a", "y")]
    return lines


# ---------------------------------------------------------------- running it

def figures(measures: dict, vdd: float) -> dict:
    """Measures (SI, ngspice signs) -> per-h lists in ns and pJ, and c_in in pF."""
    fanouts = _le()["fanouts"]
    out = {"h": list(fanouts)}
    for edge in EDGES:
        out[f"delay_{edge}"] = [measures[f"delay_{edge}_{_prefix(h)}"] * 1e9 for h in fanouts]
        # A source delivering current reads negative: energy = -Q V.
        out[f"energy_{edge}"] = [-measures[f"qdd_{edge}_{_prefix(h)}"] * vdd * 1e12 for h in fanouts]
    out["energy"] = [(r + f) / 2 for r, f in zip(out["energy_rise"], out["energy_fall"])]
    cin = _prefix(_le()["cin_fanout"])
    out["c_in_rise"] = measures[f"qin_rise_{cin}"] / vdd * 1e12
    out["c_in_fall"] = -measures[f"qin_fall_{cin}"] / vdd * 1e12
    out["c_in"] = (out["c_in_rise"] + out["c_in_fall"]) / 2
    return out


def _sanity(out: dict, where: str) -> None:
    bad = [f"{key} {values}" for key in ("delay_rise", "delay_fall", "energy")
           for values in [out[key]] if not all(v > 0 for v in values)]
    if not out["c_in"] > 0:
        bad.append(f"c_in {out['c_in']}")
    if bad:
        raise sim.SimError(f"{where} gave non-positive figures: {'; '.join(bad)}")


def run_chain(netlist: Path, subckt: str, corner: str, pin_in: str, ties: dict, folder: Path,
              pin_out: str = "Y", library: tuple | None = None) -> dict:
    """Chain-bench figures of `subckt`'s input `pin_in` at a spec corner, one ngspice session.

    Returns h, delay_rise/fall (ns, named by the output edge), energy_rise/fall and their mean
    energy (pJ per transition), c_in (pF; c_in_rise/fall too), seconds (wall) and folder.
    """
    folder = Path(folder)
    deck = chain_deck(netlist, subckt, corner, pin_in, ties, pin_out, library)
    result = sim.run(deck, folder, name="chain")
    vdd = sim.supply(corner)
    where = f"{folder}: chain bench of {subckt} pin {pin_in} at {corner}"
    late = fo4.unsettled(result.measures, vdd)
    if late:
        raise sim.SimError(f"{where} has not settled at the end of a window ({', '.join(late)}): "
                           f"le.half_period is too short")
    out = figures(result.measures, vdd)
    _sanity(out, where)
    return {**out, "seconds": result.seconds, "folder": str(folder)}


def fo4_mismatches(chain: dict, fo4_figures: dict) -> list[str]:
    """The chain's point at the FO4 fanout against the FO4 bench's figures (delays, input
    capacitance) within spec le.fo4_match_rel: one line per figure outside it."""
    rel = _le()["fo4_match_rel"]
    h = S.spec()["characterisation"]["fo4_fanout"]
    if h not in chain["h"] or h != _le()["cin_fanout"]:
        raise S.SpecError(f"le.fanouts and le.cin_fanout must hold the FO4 fanout {h} to compare")
    i = chain["h"].index(h)
    pairs = {"delay_rise": chain["delay_rise"][i], "delay_fall": chain["delay_fall"][i],
             "cap": chain["c_in"]}
    return [f"{key}: chain {got:.6g} vs FO4 bench {fo4_figures[key]:.6g} (le.fo4_match_rel {rel})"
            for key, got in pairs.items() if not sim.within(got, fo4_figures[key], rel, 0.0)]
