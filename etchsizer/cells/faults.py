"""Planted faults of the latches: broken copies that the clocked-storage-element bench
(etchsizer.sim.cse), the retention check (etchsizer.views.verilog) or LVS must catch.

Each fault is made from the cell's own data and changes one thing:

  swapped_instance     the netlist's D and clock ports exchanged on the bench's instance line;
  swapped_pins_drawn   the drawn latch with its D and clock pin labels and pin shapes exchanged
                       (etchsizer.signoff.damage.swap_pins), RC-extracted by the same Magic script
                       as the real cell (extracted_drawing);
  keeper_cut           the cell record with the keeper's output taken off the storage node (its
                       schematic): the storage node floats while the latch is opaque;
  keeper_cut_netlist   the same cut made on an RC extraction: the keeper's clocked devices found by
                       topology in the extracted netlist, their terminal on the storage node moved to
                       a node of their own;
  halved_input_stage   the input stage's devices at half their drive. The models have no bin below
                       the minimum widths (devices.nfet and devices.pfet w_min) and the input stage is
                       drawn at the minimum, so a half-width device cannot be drawn or simulated:
                       each device becomes two in series of its own width, a stack whose drive
                       stands in for one device of half the width.

The latch's stages are found by topology, never by device name, so one function serves the cell
record and its extraction alike (clocked_stage): the devices gated by a net (D for the input
stage, Q for the keeper), each between a supply and an inner node shared with one other device
only (the clocked device in series), whose other terminal is the stage's output. The storage node
is where the input stage and the keeper meet.
"""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass
from pathlib import Path

from .. import spec as S
from ..cell import Cell, Latch, check_width
from ..views import liberty as lb

CUT_NODE = "keeper_cut"                  # the node the keeper's output moves to


class FaultError(S.EtchError, ValueError):
    """The fault does not apply: the cell or netlist is not the latch topology the fault cuts."""


# --------------------------------------------------------------------------- the stages, by topology
@dataclass(frozen=True)
class Stage:
    """A clocked inverter: `gated` are the devices whose gate is on its input, `clocked` the device
    in series with each (same order), `ends` which terminal ('d' or 's') of each clocked device is on
    the stage's `output` net."""
    gated: tuple
    clocked: tuple
    ends: tuple
    output: str


def _supplies() -> set:
    sup = S.spec()["library"]["supplies"]
    return {sup["power"], sup["ground"]}


def clocked_stage(devices, net_of: dict, input_net: str, where: str) -> Stage:
    """The clocked inverter whose input is `input_net`, among `devices` (anything with name, d, g, s);
    `net_of` maps a node to its net (an extraction's sub-nodes to the net they lie on)."""
    net = lambda node: net_of.get(node, node)
    diffusion = {}                                     # net -> [(device, terminal)]
    for dev in devices:
        for end in ("d", "s"):
            diffusion.setdefault(net(getattr(dev, end)), []).append((dev, end))
    gated = [dev for dev in devices if net(dev.g) == input_net]
    if len(gated) != 2:
        raise FaultError(f"{where}: {len(gated)} devices are gated by {input_net}; a clocked inverter has 2")
    clocked, ends, outputs = [], [], set()
    for dev in gated:
        inner = [net(getattr(dev, e)) for e in ("d", "s") if net(getattr(dev, e)) not in _supplies()]
        if len(inner) != 1:
            raise FaultError(f"{where}: {dev.name} (gate {input_net}) is not between a supply and an inner node")
        partners = [(o, e) for o, e in diffusion[inner[0]] if o is not dev]
        if len(partners) != 1:
            raise FaultError(f"{where}: the node between {dev.name} and the rest of its stack joins "
                             f"{len(partners) + 1} devices; a series pair joins 2")
        other, end = partners[0]
        out = "s" if end == "d" else "d"
        clocked.append(other)
        ends.append(out)
        outputs.add(net(getattr(other, out)))
    if len(outputs) != 1:
        raise FaultError(f"{where}: the stage gated by {input_net} drives {sorted(outputs)}, not one net")
    return Stage(tuple(d.name for d in gated), tuple(d.name for d in clocked), tuple(ends), outputs.pop())


def storage_stages(devices, net_of: dict, latch: Latch | None, where: str) -> tuple:
    """(input stage, keeper): the stages gated by D and by Q, which must meet on one net, the storage node."""
    if latch is None:
        raise FaultError(f"{where} is not a latch: it has no storage node")
    stage_in = clocked_stage(devices, net_of, latch.data, where)
    keeper = clocked_stage(devices, net_of, latch.output, where)
    if stage_in.output != keeper.output:
        raise FaultError(f"{where}: the input stage drives {stage_in.output} and the keeper {keeper.output}: "
                         "no storage node where they meet")
    return stage_in, keeper


# --------------------------------------------------------------------------- the setup fault's bench
def fault_sweep() -> dict:
    """The D-to-clock sweep of the faults' benches on the schematic: from faults.sweep_first to the library
    sweep's last offset at its step (cse_bench.sweep), so the final bracket stays the bench's."""
    lib = S.spec()["cse_bench"]["sweep"]
    step = (lib["first"] - lib["last"]) / (int(lib["points"]) - 1)
    first = S.spec()["faults"]["sweep_first"]
    points = (first - lib["last"]) / step + 1
    if abs(points - round(points)) > 1e-6 or first < lib["first"]:
        raise S.SpecError(f"faults.sweep_first {first} ns is not a whole number of the library sweep's {step} ns steps "
                          f"before its first offset {lib['first']} ns")
    return {"first": first, "last": lib["last"], "points": int(round(points))}


def setup_resolution() -> float:
    """ns: the bench's stated resolution of setup and hold, the final bracket (the sweep's step halved at
    every refinement step). Each setup it reports is conservative by at most this, so a difference of two
    is known to within it: a rise must exceed it to be a rise."""
    cfg = S.spec()["cse_bench"]
    lib = cfg["sweep"]
    return (lib["first"] - lib["last"]) / (int(lib["points"]) - 1) / 2 ** int(cfg["refine"])


# --------------------------------------------------------------------------- the cell's data
def keeper_cut(cell: Cell) -> Cell:
    """The keeper's output (the terminal of its clocked devices on the storage node) moved to a net of its
    own: nothing restores the storage node while the latch is opaque."""
    _, keeper = storage_stages(cell.devices, {}, cell.latch, cell.name)
    cut = f"{keeper.output}_{CUT_NODE}"
    move = dict(zip(keeper.clocked, keeper.ends))
    devices = tuple(dataclasses.replace(d, **{move[d.name]: cut}) if d.name in move else d for d in cell.devices)
    return dataclasses.replace(cell, devices=devices)


def halved_input_stage(cell: Cell) -> Cell:
    """Every device of the input stage (gated by D, and the clocked device in series with each) replaced
    by two in series of its own width: half its drive, without a width the models cannot take."""
    stage_in, _ = storage_stages(cell.devices, {}, cell.latch, cell.name)
    names = set(stage_in.gated + stage_in.clocked)
    out = []
    for dev in cell.devices:
        if dev.name in names:
            mid = f"{dev.name.lower()}_series"
            out += [dataclasses.replace(dev, s=mid), dataclasses.replace(dev, name=f"{dev.name}s", d=mid)]
        else:
            out.append(dev)
    halved = dataclasses.replace(cell, devices=tuple(out))
    for dev in halved.devices:
        check_width(halved.name, dev)
    return halved


# --------------------------------------------------------------------------- the bench's instance
def swapped_instance(dut: lb.Dut, latch: Latch) -> lb.Dut:
    """The netlist with its D and clock ports exchanged where the bench instantiates it: the bench drives
    the clock into D and the data into the clock pin."""
    swap = {latch.data.upper(): latch.enable, latch.enable.upper(): latch.data}
    return dataclasses.replace(dut, ports=tuple(swap.get(p.upper(), p) for p in dut.ports))


# --------------------------------------------------------------------------- the drawing
def extracted_drawing(cell: Cell, drawing, folder: Path) -> lb.Dut:
    """A drawing of `cell` (damaged or not) written to a GDS under the cell's own name and RC-extracted by
    the script that extracts the real cell (etchsizer.signoff.extract)."""
    from ..signoff import damage, extract
    folder = Path(folder)
    gds = damage.write(drawing, folder / "rcx" / cell.name / f"{cell.name}.gds")
    rcx = extract.extract_gds(gds, cell.name, folder)
    return lb.Dut(Path(rcx.path), rcx.subckt, tuple(rcx.ports), "extracted")


def swapped_pins_drawn(cell: Cell, folder: Path) -> lb.Dut:
    """The drawn latch with its D and clock pins exchanged (labels and pin shapes), extracted: the port
    called D sits on the clock inverter's input, the port called GATE on the input stage's gates."""
    from ..signoff import damage
    return extracted_drawing(cell, damage.swap_pins(cell, cell.latch.data, cell.latch.enable), folder)


# --------------------------------------------------------------------------- the extraction
@dataclass(frozen=True)
class NetlistCut:
    dut: lb.Dut                  # the damaged netlist (same subckt and ports)
    keeper: Stage                # the keeper as found in the extraction
    moved: dict                  # device -> the node its terminal left


def keeper_cut_netlist(dut: lb.Dut, latch: Latch, folder: Path) -> NetlistCut:
    """The keeper cut on an RC extraction: the keeper's clocked devices (in series with the devices gated
    by Q) have their terminal on the storage node moved to a new node; every parasitic stays where the
    extraction put it. Written to <folder>/<subckt>.keeper_cut.spice."""
    from ..signoff import devices as DV
    where = f"{dut.subckt} ({dut.netlist})"
    fets = DV.fets(dut.netlist, dut.subckt)
    _, keeper = storage_stages(fets, DV.nets(dut.netlist, dut.subckt), latch, where)
    by_name = {f.name: f for f in fets}
    targets = {name: (end, getattr(by_name[name], end)) for name, end in zip(keeper.clocked, keeper.ends)}
    text = Path(dut.netlist).read_text()
    if any(CUT_NODE in line.split() for line in text.splitlines()):
        raise FaultError(f"{where} already has a node {CUT_NODE}")
    lines, moved, inside = [], {}, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == dut.subckt.lower()
        elif inside and words and words[0] in targets:
            end, node = targets[words[0]]
            at = {"d": 1, "s": 3}[end]
            if words[at] != node:
                raise FaultError(f"{where}: {words[0]}'s {end} is {words[at]}, not {node}")
            words[at] = CUT_NODE
            moved[words[0]] = node
            line = " ".join(words)
        lines.append(line)
    if set(moved) != set(targets):
        raise FaultError(f"{where}: the keeper's devices {sorted(set(targets) - set(moved))} were not found on a line")
    out = Path(folder) / f"{dut.subckt}.{CUT_NODE}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return NetlistCut(dataclasses.replace(dut, netlist=out), keeper, moved)
