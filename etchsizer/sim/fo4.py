"""The FO4 bench, set up as the reference chapter sets up its test bench.

    ideal ramp -> D1 -> D2 -> D3 -> [sense] -> DUT -> 4 copies -> 16 copies
                  |     |     |
                  3 dummies + their fanout-4 load on every driver output

Every driver drives four copies of the next stage (the next driver or the DUT plus three
dummies that carry their own fanout-4 load), so the slope reaching the DUT is the slope of an
FO4-loaded inverter. The DUT drives four copies of itself, which drive sixteen: an
inverter-chain load, so the Miller charge of a switching load is in the figure (a bare
capacitor would leave it out). A group of N copies in parallel is one instance of a scaled
copy of the cell's subckt with every device, R and C given m=N: electrically the same as N
instances (tests/test_bench.py checks it against a deck of plain parallel instances), at a
fraction of the run time. (`m=` on a cell-level instance is ignored with the kit's models,
hence the scaled copy.)

Figures are measured at the DUT's pins: 50 % delays, 20-80 % output slews (thresholds from
the spec), and the input pin capacitance C = Q / V, where Q is the charge that flows into
the pin over a whole input transition (read through a 0 V source in series with the pin),
at the FO4 slope and with the real load switching, so Miller charge is included. The same
bench runs any netlist file and subckt: the port order is read from its .subckt line.

    python -m etchsizer fo4           # FO4 figures of our inv_1/inv_4 and the kit's at every corner
"""
from __future__ import annotations

import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sim import ngspice as sim
from ..schematic import spicefile
from .. import spec as S

REPO = S.REPO
BUILD = S.build_dir() / "sim" / "fo4"
MAX_PARALLEL = 2             # ngspice runs at once: the machine is shared

TIME_FIGURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall",
                "in_slew_rise", "in_slew_fall")
CAP_FIGURES = ("cap_rise", "cap_fall", "cap")


class BenchError(S.EtchError, ValueError):
    """The netlist or pins given to the bench do not fit it."""


# ---------------------------------------------------------------- reading a netlist

def ports(netlist: Path, subckt: str) -> list[str]:
    """Port names of `subckt` in the order of its .subckt line (continuations followed)."""
    try:
        return spicefile.subckt_ports(netlist, subckt)
    except spicefile.SpiceFileError as err:
        raise BenchError(str(err)) from None


def _logical_lines(lines):
    """Join '+' continuations and drop comments, inline ones too: Magic ends floating-node
    capacitors with `$ **FLOATING`, and an `m=` appended after it would be commented out."""
    from .models import _strip_comment
    out: list[str] = []
    for line in lines:
        stripped = _strip_comment(line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def body(netlist: Path, subckt: str) -> list[str]:
    """Element lines of `subckt`, continuations joined."""
    lines = _logical_lines(Path(netlist).read_text().splitlines())
    for i, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            for j in range(i + 1, len(lines)):
                if lines[j].split()[0].lower() == ".ends":
                    return lines[i + 1:j]
                if lines[j].split()[0].lower() == ".subckt":
                    break
            raise BenchError(f"{netlist}: .subckt {subckt} has no .ends, or nests another")
    raise BenchError(f"{netlist} has no .subckt {subckt}")


def _tokens(line: str) -> list[str]:
    """Split on blanks outside quotes and braces (hdl21 writes ad='int((nf+1)/2) * w')."""
    tokens, cur, quote, depth = [], "", None, 0
    for ch in line:
        if quote:
            quote = None if ch == quote else quote
        elif ch in "'\"":
            quote = ch
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif ch.isspace() and depth == 0:
            if cur:
                tokens.append(cur)
            cur = ""
            continue
        cur += ch
    if cur:
        tokens.append(cur)
    return tokens


def _scaled_element(line: str, n: int) -> str:
    """One element line with its multiplicity times n. Devices must be kit FET models: m= on
    an instance of anything else (a cell) would be silently ignored."""
    from ..sim import models
    tokens = _tokens(line)
    kind = tokens[0][0].lower()
    if kind == "x":
        target = [t for t in tokens[1:] if "=" not in t][-1]
        if target.lower() not in {d.lower() for d in models.devices()}:
            raise BenchError(f"cannot scale '{tokens[0]}': it instantiates {target}, "
                             f"not a FET model of the spec")
    elif kind not in "mrc":
        raise BenchError(f"cannot scale element '{tokens[0]}' (only X/M devices, R and C)")
    m = 1.0
    kept = []
    for tok in tokens:
        if tok.lower().startswith("m="):
            try:
                m = float(tok[2:].strip("'{}\""))
            except ValueError:
                raise BenchError(f"'{tokens[0]}' has a multiplier that is not a number: {tok}")
        else:
            kept.append(tok)
    return " ".join(kept + [f"m={sim.num(m * n)}"])


def scaled_subckt(netlist: Path, subckt: str, n: int) -> str:
    """A copy of `subckt` named <subckt>__x<n> that behaves as n instances in parallel."""
    head = f".subckt {subckt}__x{n} " + " ".join(ports(netlist, subckt))
    lines = [_scaled_element(line, n) for line in body(netlist, subckt)]
    return "\n".join([head, *lines, f".ends {subckt}__x{n}"])


# ---------------------------------------------------------------- the deck

class Deck:
    """Collects instance lines of one subckt with ports connected by pin name."""

    def __init__(self, subckt: str, port_order: list[str], pin_in: str, pin_out: str,
                 ties: dict | None = None):
        """`ties`: other input pins held at a fixed net ("vdd" or "0"), e.g. a NAND2's B."""
        sup = S.spec()["library"]["supplies"]
        self.subckt = subckt
        self.order = port_order
        self.power_pin = sup["power"].upper()
        self.fixed = {sup["power"]: "vdd", sup["nwell"]: "vdd", sup["ground"]: "0", sup["pwell"]: "0",
                      **(ties or {})}
        self.pin_in, self.pin_out = pin_in, pin_out
        expected = set(self.fixed) | {pin_in, pin_out}
        have = {p.upper() for p in port_order}
        if have != {p.upper() for p in expected}:
            raise BenchError(f"{subckt} has ports {port_order}; the bench needs exactly "
                             f"{sorted(expected)} (one input, one output, four supplies"
                             f"{', the tied inputs' if ties else ''})")
        self.lines: list[str] = []
        self.scales: set[int] = set()

    def cell(self, net_in: str, net_out: str, copies: int = 1, tag: str = "x",
             power: str = "vdd", nwell: str | None = None) -> None:
        """`copies` cells in parallel: one instance of the scaled subckt. `power`: the net on
        the cell's power pin (a supply of its own, so its energy can be read apart); `nwell`:
        the net on its n-well pin when not the common "vdd" (on `power`, the well's junction
        charge is counted in that supply's energy too)."""
        nets = {**{k.upper(): v for k, v in self.fixed.items()},
                self.power_pin: power,
                self.pin_in.upper(): net_in, self.pin_out.upper(): net_out}
        if nwell is not None:
            nets[S.spec()["library"]["supplies"]["nwell"].upper()] = nwell
        conn = " ".join(nets[p.upper()] for p in self.order)
        name = self.subckt if copies == 1 else f"{self.subckt}__x{copies}"
        self.scales.add(copies)
        self.lines.append(f"x{tag} {conn} {name}")


def fo4_deck(netlist: Path, subckt: str, corner: str, pin_in: str = "A", pin_out: str = "Y",
             inverting: bool = True, library: tuple | None = None) -> str:
    ch = S.spec()["characterisation"]
    fan, stages, load_stages = ch["fo4_fanout"], ch["fo4_stages"], ch["fo4_load_stages"]
    vdd = sim.supply(corner)
    deck = Deck(subckt, ports(netlist, subckt), pin_in, pin_out)

    # Driver chain: net n{k} is driven by driver k; n0 is the ideal source.
    for k in range(1, stages + 1):
        deck.cell(f"n{k-1}", f"n{k}", tag=f"drv{k}")
        deck.cell(f"n{k}", f"dm{k}", copies=fan - 1, tag=f"dum{k}")
        deck.cell(f"dm{k}", f"dml{k}", copies=(fan - 1) * fan, tag=f"dumload{k}")
    deck.cell("a_dut", "y_dut", tag="dut")
    net, copies = "y_dut", 1
    for k in range(1, load_stages + 1):
        copies *= fan
        deck.cell(net, f"ld{k}", copies=copies, tag=f"load{k}")
        net = f"ld{k}"

    t = source_times()
    src = source_line("n0", vdd, t)
    return "\n".join([
        f"* FO4 bench of {subckt} from {netlist}, corner {corner}",
        sim.corner_header(corner, library),
        f".include {Path(netlist).resolve()}",
        *(scaled_subckt(netlist, subckt, n) for n in sorted(deck.scales) if n > 1),
        f"vdd vdd 0 {sim.num(vdd)}",
        src,
        f"vsense n{stages} a_dut 0",
        *deck.lines,
        f".tran {sim.num(ch['tran_step'])}n {t['stop']}n",
        *_measures(vdd, stages, inverting, t),
        ".end",
    ])


def source_times(edge: float | None = None, half: float | None = None) -> dict:
    """Source edges (ns): rise after one edge time (the DC point is exact, no settling
    needed), fall one half period later, stop one half period after that. Edge and half
    period default to the FO4 bench's."""
    ch = S.spec()["characterisation"]
    edge = ch["fo4_source_edge"] if edge is None else edge
    half = ch["fo4_half_period"] if half is None else half
    t = {"r0": edge, "r1": 2 * edge, "f0": edge + half, "f1": 2 * edge + half,
         "stop": edge + 2 * half}
    return {k: sim.num(v) for k, v in t.items()}


def _measures(vdd: float, stages: int, inverting: bool, t: dict) -> list[str]:
    ch = S.spec()["characterisation"]
    mid = sim.num(ch["delay_threshold"] * vdd)
    lo, hi = sim.num(ch["slew_lower"] * vdd), sim.num(ch["slew_upper"] * vdd)
    # The source rises first; each inverting driver flips the edge on its way to the DUT.
    windows = edge_windows(t, dut_in_rises_first=stages % 2 == 0)
    out_for = {"rise": "fall", "fall": "rise"} if inverting else {"rise": "rise", "fall": "fall"}
    lines = []
    for edge_in, edge_out in out_for.items():
        lines.append(f".meas tran delay_{edge_out} trig v(a_dut) val={mid} {edge_in}=1 "
                     f"targ v(y_dut) val={mid} {edge_out}=1")
        begin, end = windows[edge_in]
        lines.append(f".meas tran q_{edge_in} integ i(vsense) from={begin}n to={end}n")
    for pin, prefix in (("y_dut", "slew"), ("a_dut", "in_slew")):
        lines.append(f".meas tran {prefix}_rise trig v({pin}) val={lo} rise=1 "
                     f"targ v({pin}) val={hi} rise=1")
        lines.append(f".meas tran {prefix}_fall trig v({pin}) val={hi} fall=1 "
                     f"targ v({pin}) val={lo} fall=1")
    for edge_in, (_, end) in windows.items():       # the pin's charge is counted to the window's end
        for node in SETTLE_NODES:
            lines.append(f".meas tran settle_{node}_{edge_in} find v({node}) at={end}n")
    return lines


SETTLE_NODES = ("a_dut", "y_dut")


def unsettled(measures: dict, vdd: float) -> list[str]:
    """Nodes not within the spec's settle margin of a rail at the end of an edge's window: the
    charge into the pin (and so C_in) would be cut short."""
    margin = S.spec()["characterisation"]["fo4_settle"] * vdd
    out = []
    for key, volts in sorted(measures.items()):
        if key.startswith("settle_") and min(abs(volts), abs(vdd - volts)) > margin:
            out.append(f"{key[len('settle_'):]} at {volts:.4g} V")
    return out


def source_line(node: str, vdd: float, t: dict) -> str:
    """The ideal source on `node`: low, a rising ramp at r0-r1, a falling one at f0-f1 (source_times)."""
    return f"vsrc {node} 0 pwl(0 0 {t['r0']}n 0 {t['r1']}n {sim.num(vdd)} {t['f0']}n {sim.num(vdd)} {t['f1']}n 0)"


def edge_windows(t: dict, dut_in_rises_first: bool) -> dict:
    """Integration windows (ns) of the DUT input's rising and falling edge: from the source
    edge that causes it to the next source edge (or the end), so each edge settles inside."""
    first, second = (t["r0"], t["f0"]), (t["f0"], t["stop"])
    return {"rise": first, "fall": second} if dut_in_rises_first else {"rise": second, "fall": first}


# ---------------------------------------------------------------- running it

def figures(measures: dict, vdd: float) -> dict:
    """Measures (SI units) -> figures in spec units: ns and pF; slews de-rated as the spec says."""
    ch = S.spec()["characterisation"]
    derate = ch["slew_derate"]
    out = {
        "delay_rise": measures["delay_rise"] * 1e9,
        "delay_fall": measures["delay_fall"] * 1e9,
        "slew_rise": measures["slew_rise"] * 1e9 / derate,
        "slew_fall": measures["slew_fall"] * 1e9 / derate,
        "in_slew_rise": measures["in_slew_rise"] * 1e9 / derate,
        "in_slew_fall": measures["in_slew_fall"] * 1e9 / derate,
        "cap_rise": measures["q_rise"] / vdd * 1e12,
        "cap_fall": -measures["q_fall"] / vdd * 1e12,
    }
    out["cap"] = (out["cap_rise"] + out["cap_fall"]) / 2
    return out


def fo4(netlist: Path, subckt: str, corner: str, folder: Path | None = None,
        pin_in: str = "A", pin_out: str = "Y", inverting: bool = True,
        library: tuple | None = None) -> dict:
    """FO4 figures of `subckt` from `netlist` at a spec corner.

    Returns delay_rise/fall and slew_rise/fall (output edge named, ns), in_slew_rise/fall
    (the FO4 slope reaching the pin, ns), cap_rise/fall/cap (pF), plus seconds and folder.
    """
    folder = Path(folder) if folder else BUILD / subckt / corner
    deck = fo4_deck(netlist, subckt, corner, pin_in, pin_out, inverting, library)
    result = sim.run(deck, folder, name="fo4")
    out = figures(result.measures, sim.supply(corner))
    _sanity(out, subckt, corner, folder)
    late = unsettled(result.measures, sim.supply(corner))
    if late:
        raise sim.SimError(f"{folder}: FO4 bench of {subckt} at {corner} has not settled at the end of a "
                           f"window ({', '.join(late)}): characterisation.fo4_half_period is too short")
    return {**out, "seconds": result.seconds, "folder": str(folder)}


def _sanity(out: dict, subckt: str, corner: str, folder: Path) -> None:
    bad = {k: v for k, v in out.items() if not v > 0}
    if bad:
        raise sim.SimError(f"{folder}: FO4 bench of {subckt} at {corner} gave non-positive {bad}")


def mismatches(got: dict, ref: dict, tol: dict) -> list[str]:
    """Figures of `got` outside the tolerance of `ref` (times: rel/abs, caps: rel/abs_cap)."""
    out = []
    for key in (*TIME_FIGURES, *CAP_FIGURES):
        if key not in ref:
            continue
        abs_ = tol["abs_cap"] if key in CAP_FIGURES else tol["abs"]
        if key not in got or not sim.within(got[key], ref[key], tol["rel"], abs_):
            out.append(f"{key}: {got.get(key)} vs {ref[key]} (rel {tol['rel']}, abs {abs_})")
    return out


# ---------------------------------------------------------------- the table

def _jobs() -> list[tuple]:
    from .. import cells
    from ..schematic import netlist
    kit = S.kit()
    jobs = []
    for func in ("inv_1", "inv_4"):
        cell = cells.get(func)
        path = netlist.write(cell, BUILD / "netlists" / f"{cell.name}.spice")
        jobs.append((path, cell.name))
    for name in kit["fo4_kit_cells"]:
        jobs.append((kit["kit_spice"], name))
    return jobs


def main(argv=None) -> int:
    corners = list(S.spec()["corners"])
    tasks = [(path, name, corner) for path, name in _jobs() for corner in corners]
    start = time.perf_counter()
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        results = list(pool.map(lambda job: fo4(*job), tasks))
    head = (f"{'cell':26} {'corner':6} {'d_rise':>7} {'d_fall':>7} {'s_rise':>7} {'s_fall':>7} "
            f"{'in_sr':>7} {'in_sf':>7} {'C_rise':>7} {'C_fall':>7} {'run_s':>6}")
    print("FO4 bench: delays and slews in ps, named by the output edge; in_s* = FO4 slope "
          "reaching the pin; pin capacitance in fF")
    print(head)
    for (path, name, corner), r in zip(tasks, results):
        print(f"{name:26} {corner:6} {r['delay_rise']*1e3:7.2f} {r['delay_fall']*1e3:7.2f} "
              f"{r['slew_rise']*1e3:7.2f} {r['slew_fall']*1e3:7.2f} {r['in_slew_rise']*1e3:7.2f} "
              f"{r['in_slew_fall']*1e3:7.2f} {r['cap_rise']*1e3:7.3f} {r['cap_fall']*1e3:7.3f} "
              f"{r['seconds']:6.2f}")
    print(f"{len(tasks)} runs, {MAX_PARALLEL} at a time, {time.perf_counter() - start:.1f} s wall")
    return 0
