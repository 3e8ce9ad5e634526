"""Input pin capacitance of a level-sensitive latch: its data pin and its clock (enable) pin.

One ngspice session per cell and corner holds three copies of the cell, each with its own ideal
full-swing ramp on one pin and the other input held:

    d    the data pin ramps, the clock pin held at its active level: the latch is transparent, so
         the output follows and its Miller charge is in the figure (the data pin's worst case);
    ck0  the clock pin ramps, the data pin held at 0;
    ck1  the clock pin ramps, the data pin held at 1.

The clock pin starts at its active level, so the DC operating point is the transparent latch with
a defined state; it then leaves that level and comes back. The ramps, the output load and the step
control are the Liberty view's (etchsizer.views.liberty): the input slew and load at the spec's
`liberty.pin_cap` index position, `liberty.settle` before the first edge and `liberty.window` per
edge; the step is the finer `latch_report.max_step` (the spec says why).

As the FO4 bench and the Liberty view do, C = Q / VDD with Q the charge the ramp source delivers
over the whole window of the edge (every node settled: checked on the output against
`characterisation.fo4_settle`). Where every node returns to its start, rise and fall are equal (the
kit's latches: within 0.01 %); a stack node that floats once its devices are off keeps charge from
the first edge, and then rise and fall differ (our latches' D pin: 0.8 %). Both are kept.
The output level at the end of each window must be the latch's (data followed while transparent,
held otherwise): a swapped pin or the wrong active level fails here, not in a table.

    python -m etchsizer.sim.pincap NETLIST SUBCKT       # a kit-style latch (D, GATE or GATE_N, Q)
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

from ..cell import Latch
from ..sim import ngspice as sim
from ..views import liberty as lb
from .. import spec as S

VECTORS = ("d", "ck0", "ck1")
EDGES = ("rise", "fall")


class PinCapError(S.EtchError, ValueError):
    """The netlist's ports do not fit the latch, or the latch did not behave as one."""


@dataclass
class PinCaps:
    subckt: str
    corner: str
    caps: dict               # (vector, edge) -> pF
    seconds: float
    folder: Path

    def cap(self, vector: str, edge: str) -> float:
        return self.caps[(vector, edge)]


def ramp_time() -> float:
    """Rail-to-rail time (ns) of the ramp: the slew at the Liberty pin_cap index position."""
    i, _ = lb.pin_cap_point()
    return lb.full_ramp(lb.index_slew()[i])


def load(subckt: str) -> float:
    """Output load (pF): the Liberty pin_cap load position, for the drive in the cell's name."""
    _, j = lb.pin_cap_point()
    return lb.index_load(subckt)[j]


def edge_times() -> tuple:
    """(first edge, second edge, stop) in ns."""
    t = lb.edge_times()
    return t["rise"], t["fall"], t["stop"]


def start_level(latch: Latch, vector: str) -> int:
    """Level (0/1) the ramped pin starts at: data from 0; the clock from its active level."""
    return 0 if vector == "d" else latch.active


def held_level(latch: Latch, vector: str) -> int:
    """Level of the pin that does not move in this copy."""
    return latch.active if vector == "d" else int(vector[-1])


def windows(latch: Latch, vector: str) -> dict:
    """{edge: (begin, end)} ns: each edge's window runs from its ramp to the next edge (or the stop)."""
    first, second, stop = edge_times()
    up_first = start_level(latch, vector) == 0
    first_window, second_window = (first, second), (second, stop)
    return ({"rise": first_window, "fall": second_window} if up_first else
            {"rise": second_window, "fall": first_window})


def expected_q(latch: Latch, vector: str, edge: str) -> int:
    """The output at the end of the window of `edge` on the ramped pin."""
    if vector == "d":
        return 1 if edge == "rise" else 0          # transparent: Q follows D
    return held_level(latch, vector)               # D held: Q is D whether the latch is open or holds


def _nets(ports: list, latch: Latch, vector: str) -> dict:
    sup = S.spec()["library"]["supplies"]
    moving = latch.data if vector == "d" else latch.enable
    held = latch.enable if vector == "d" else latch.data
    nets = {sup["power"]: "vdd", sup["nwell"]: "vdd", sup["ground"]: "0", sup["pwell"]: "0",
            moving: f"in_{vector}", held: "vdd" if held_level(latch, vector) else "0",
            latch.output: f"q_{vector}"}
    nets = {k.upper(): v for k, v in nets.items()}
    if set(nets) != {p.upper() for p in ports}:
        raise PinCapError(f"ports {ports} are not the latch's {sorted(nets)} (data {latch.data}, "
                          f"clock {latch.enable}, output {latch.output}, four supplies)")
    return nets


def _source(vector: str, start: int, vdd: float) -> str:
    n = sim.num
    first, second, _ = edge_times()
    ramp = ramp_time()
    v0, v1 = n(start * vdd), n((1 - start) * vdd)
    return (f"vin_{vector} in_{vector} 0 pwl(0 {v0} {n(first)}n {v0} {n(first + ramp)}n {v1} "
            f"{n(second)}n {v1} {n(second + ramp)}n {v0})")


def _measures(latch: Latch, vector: str) -> list:
    n = sim.num
    lines = []
    for edge, (begin, end) in windows(latch, vector).items():
        lines += [f".meas tran q_{vector}_{edge} integ i(vin_{vector}) from={n(begin)}n to={n(end)}n",
                  f".meas tran out_{vector}_{edge} find v(q_{vector}) at={n(end)}n"]
    return lines


def deck(netlist: Path, subckt: str, ports: list, latch: Latch, corner: str) -> str:
    lib = S.spec()["liberty"]
    vdd = sim.supply(corner)
    n = sim.num
    lines = [f"* latch pin capacitance of {subckt} at {corner} (etchsizer.sim.pincap)",
             sim.corner_header(corner),
             f".include {Path(netlist).resolve()}",
             f".option klu gmin={n(lib['gmin'])} chgtol={n(lib['chgtol'])} trtol={n(lib['trtol'])}",
             f"vdd vdd 0 {n(vdd)}"]
    for vector in VECTORS:
        nets = _nets(ports, latch, vector)
        lines += [_source(vector, start_level(latch, vector), vdd),
                  f"x_{vector} {' '.join(nets[p.upper()] for p in ports)} {subckt}",
                  f"cl_{vector} q_{vector} 0 {n(load(subckt))}p",
                  *_measures(latch, vector)]
    lines += [f".tran {n(S.spec()['latch_report']['max_step'])}n {n(edge_times()[2])}n", ".end"]
    return "\n".join(lines) + "\n"


def _check_levels(measures: dict, latch: Latch, subckt: str, vdd: float, folder: Path) -> None:
    """Each output within the settle margin of the rail the latch should be at: the window's charge
    is complete and the cell is the latch the caller says it is."""
    margin = S.spec()["characterisation"]["fo4_settle"] * vdd
    bad = []
    for vector in VECTORS:
        for edge in EDGES:
            want = expected_q(latch, vector, edge) * vdd
            got = measures[f"out_{vector}_{edge}"]
            if abs(got - want) > margin:
                bad.append(f"{vector} {edge}: {latch.output} = {got:.4g} V, want {want:.4g} V")
    if bad:
        raise PinCapError(f"{folder}: {subckt} is not settled at the latch's levels at the end of a window "
                          f"({'; '.join(bad)})")


def measure(netlist: Path, subckt: str, ports: list, latch: Latch, corner: str, folder: Path) -> PinCaps:
    """Rise and fall capacitance (pF) of every vector, from one ngspice session."""
    vdd = sim.supply(corner)
    result = sim.run(deck(netlist, subckt, ports, latch, corner), folder, name="pincap")
    _check_levels(result.measures, latch, subckt, vdd, Path(folder))
    caps = {}
    for vector in VECTORS:
        # The ramp source's current is negative while it charges the pin.
        caps[(vector, "rise")] = -result.measures[f"q_{vector}_rise"] / vdd * 1e12
        caps[(vector, "fall")] = result.measures[f"q_{vector}_fall"] / vdd * 1e12
    bad = {k: v for k, v in caps.items() if not v > 0}
    if bad:
        raise PinCapError(f"{folder}: {subckt} at {corner} gave non-positive capacitances {bad}")
    return PinCaps(subckt, corner, caps, result.seconds, Path(folder))


def kit_style_latch(ports: list) -> Latch:
    """The latch of a kit-style pin set: D and GATE (active high) or GATE_N (active low), Q."""
    names = {p.upper() for p in ports}
    enable = [p for p in ("GATE", "GATE_N") if p in names]
    if len(enable) != 1 or not {"D", "Q"} <= names:
        raise PinCapError(f"ports {ports} are not a kit-style latch's (D, GATE or GATE_N, Q)")
    return Latch(data="D", enable=enable[0], active=0 if enable[0] == "GATE_N" else 1, output="Q")


def main(argv=None) -> int:
    from ..schematic import spicefile
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python -m etchsizer.sim.pincap NETLIST SUBCKT [CORNER]", file=sys.stderr)
        return 2
    netlist, subckt = Path(argv[0]), argv[1]
    corner = argv[2] if len(argv) == 3 else S.spec()["latch_report"]["corners"][0]
    ports = spicefile.subckt_ports(netlist, subckt)
    got = measure(netlist, subckt, ports, kit_style_latch(ports), corner,
                  S.build_dir() / "sim" / "pincap" / subckt / corner)
    for (vector, edge), c in got.caps.items():
        print(f"{subckt} {corner} {vector:4s} {edge:4s} {c * 1e3:8.4f} fF")
    print(f"{got.seconds:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
