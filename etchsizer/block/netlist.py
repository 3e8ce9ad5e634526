"""The routed block's netlist for LVS: OpenROAD's final database written with supply pins,
read back from Verilog, and written as a SPICE schematic of our cells and the kit's."""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec as S
from .errors import BlockError


# --------------------------------------------------------------------------- netlist for LVS
def powered_verilog(odb: Path, out: Path) -> Path:
    """Every instance of the final database (fill, tap and decap too) with its supply pins."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    script = out.with_suffix(".tcl")
    script.write_text(f"read_db {{{Path(odb).resolve()}}}\n"
                      f"write_verilog -include_pwr_gnd {{{out.resolve()}}}\n")
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if proc.returncode != 0 or not out.is_file():
        raise BlockError(f"openroad could not write {out}: {proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return out


_TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|\S")


def _tokens(text: str) -> list:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [t[1:] if t.startswith("\\") else t for t in _TOKEN.findall(text)]


@dataclass
class Netlist:
    """A flat structural module: ports in order, instances as (name, master, {pin: net})."""
    name: str
    ports: list
    instances: list = field(default_factory=list)
    aliases: list = field(default_factory=list)      # (net, net) from `assign a = b;`


def read_verilog(path: Path) -> Netlist:
    """Parse the one flat module that OpenROAD's write_verilog produces (named connections)."""
    toks = _tokens(Path(path).read_text())
    if "module" not in toks:
        raise BlockError(f"{path}: no module")
    i = toks.index("module")
    name = toks[i + 1]
    j = toks.index(";", i)
    ports = [t for t in toks[i + 2:j] if t not in {"(", ")", ","}]
    net = Netlist(name, ports)
    i = j + 1
    decl = {"input", "output", "inout", "wire", "supply0", "supply1"}
    while i < len(toks) and toks[i] != "endmodule":
        t = toks[i]
        if t in decl:
            i = toks.index(";", i) + 1
        elif t == "assign":
            j = toks.index(";", i)
            lhs, eq, rhs = toks[i + 1:j][0], toks[i + 1:j][1], toks[i + 1:j][2:]
            if eq != "=" or len(rhs) != 1:
                raise BlockError(f"{path}: unsupported assign {' '.join(toks[i:j])}")
            net.aliases.append((lhs, rhs[0]))
            i = j + 1
        else:
            master, inst = t, toks[i + 1]
            j = toks.index(";", i)
            body, pins = toks[i + 2:j], {}
            k = 0
            while k < len(body):
                if body[k] == ".":
                    pin, k = body[k + 1], k + 3          # . PIN (
                    depth, conn = 1, []
                    while depth:
                        if body[k] == "(":
                            depth += 1
                        elif body[k] == ")":
                            depth -= 1
                        if depth:
                            conn.append(body[k])
                        k += 1
                    if "{" in conn or "," in conn:
                        raise BlockError(f"{path}: {inst}.{pin} connects to {conn}; one net expected")
                    if conn:                      # `.PIN()` is an open pin, as if not listed
                        pins[pin] = "".join(conn)     # a bus bit, d [ 3 ], is the net d[3]
                else:
                    k += 1
            net.instances.append((inst, master, pins))
            i = j + 1
    return net


def _spice_subckts(text: str) -> dict:
    """{subckt name: [ports]} of a SPICE text (continuation lines joined)."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    out = {}
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            out[words[1]] = [w for w in words[2:] if "=" not in w]
    return out


def schematic_spice(netlist: Netlist, out: Path) -> Path:
    """The routed netlist as SPICE: our cells' schematics, the kit's .spice library, the top."""
    from .. import cells
    from ..schematic import netlist as N
    kit_spice = S.kit()["kit_spice"]
    ours = {c.name: N.spice(c) for c in cells.all_cells()}
    ports = _spice_subckts(kit_spice.read_text())
    for text in ours.values():
        ports.update(_spice_subckts(text))
    alias = _alias_map(netlist.aliases, netlist.ports)
    supplies = set(S.spec()["library"]["supplies"].values())
    lines = [f"* {netlist.name}: routed netlist for LVS (etchsizer.block.netlist)",
             f".include {kit_spice}", *ours.values(),
             f".subckt {netlist.name} {' '.join(alias.get(p, p) for p in netlist.ports)}"]
    for inst, master, pins in netlist.instances:
        if master not in ports:
            raise BlockError(f"no subcircuit for {master} (instance {inst}) in {kit_spice} or ours")
        extra = [p for p in pins if p not in ports[master]]
        unpowered = [p for p in ports[master] if p not in pins and p in supplies]
        if extra or unpowered:
            raise BlockError(f"instance {inst} of {master}: pins {extra} unknown, supply pins {unpowered} "
                             f"unconnected (subcircuit ports {ports[master]})")
        # a signal pin left open (a CTS dummy load's output) is a net of its own
        nets = " ".join(alias.get(pins[p], pins[p]) if p in pins else f"{inst}__{p}__open"
                        for p in ports[master])
        lines.append(f"X{inst} {nets} {master}")
    lines += [".ends", ""]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    return out


def _alias_map(pairs: list, ports: list) -> dict:
    """Nets joined by assigns -> one representative; a port wins, since it labels the layout."""
    parent = {}

    def find(x):
        while parent.get(x, x) != x:
            x = parent[x]
        return x
    for a, b in pairs:
        ra, rb = find(a), find(b)
        if ra != rb:
            if rb in ports and ra not in ports:
                ra, rb = rb, ra
            elif ra in ports and rb in ports:
                raise BlockError(f"ports {ra} and {rb} are shorted by an assign")
            parent[rb] = ra
    return {n: find(n) for n in parent}


def same_as_final(powered: Netlist, final: Netlist) -> list:
    """Problems if the LVS netlist is not the flow's final Verilog: every final instance with its
    master and signal nets, and beyond them only instances whose master has supply pins alone."""
    supplies = set(S.spec()["library"]["supplies"].values())
    ports = _spice_subckts(S.kit()["kit_spice"].read_text())
    signal = lambda pins: {p: n for p, n in pins.items() if p not in supplies}
    have = {inst: (master, signal(pins)) for inst, master, pins in powered.instances}
    problems = []
    for inst, master, pins in final.instances:
        if have.get(inst) != (master, signal(pins)):
            problems.append(f"final instance {inst} ({master}) differs in the LVS netlist: {have.get(inst)}")
    final_names = {inst for inst, _, _ in final.instances}
    for inst, master, _ in powered.instances:
        if inst not in final_names and set(ports.get(master, ["?"])) - supplies:
            problems.append(f"LVS netlist instance {inst} ({master}) has signal pins but is not in the final Verilog")
    return problems


def our_cells_used(verilog: Path) -> dict:
    """Each of our library's cells -> how many instances of it the netlist holds."""
    from .. import cells
    masters = [master for _, master, _ in read_verilog(verilog).instances]
    return {c.name: masters.count(c.name) for c in cells.all_cells()}
