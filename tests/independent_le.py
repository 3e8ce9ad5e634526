"""Plain ngspice decks for the logical-effort report (reports/le.md), written here apart from the
product's chain bench and path check: no etchsizer.le.bench / fit / pathcheck and no
etchsizer.sim.fo4 deck or measure code. Netlists come from the product (Hdl21 schematic writer,
Magic extraction, the stage catalogue's unit widths, the trimmed model library); the deck text,
the measurements and the line fit are this file's own.

How these decks differ from the product's:
  * every group of copies is that many plain instance lines of the cell (the product uses one
    instance of an m-scaled copy of the subckt);
  * crossing times are read with WHEN and the delay is a difference taken in the deck; the first
    crossing of each direction is used, whatever edge comes first;
  * the input charge is integrated over the two halves of the run ([0, fall edge] and
    [fall edge, end]) and its sign is decided by which way the pin moved first (read from the
    crossing times), not assumed from the number of drivers;
  * the line d = slope h + intercept is numpy.polyfit's, and tau, p_inv, g and p are formed here;
  * each h of the chain is a deck of its own (the product runs every h in one deck), and the
    measured stage shares the common supply (the product gives it its own source at the same
    voltage, for its energy, which is not checked here);
  * the path runs on KLU with spec liberty's step control (the product's path check: the default
    solver and a 1 ps step ceiling).

The circuits are the product's (the figures must agree): the chain of Digital System Clocking,
ch. 7, LE Characterization Setup for Static Gates (spec le: fanouts, chain_drivers, chain_loads, source_edge, half_period, cin_fanout) and
the path of spec le.path.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import plain_ngspice

from etchsizer import spec as S
from etchsizer.sim import models

LE = S.spec()["le"]
SUP = S.spec()["library"]["supplies"]


@dataclass(frozen=True)
class Net:
    """A netlist file, the subckt to instantiate, and its ports as its .subckt line orders them."""
    path: Path
    subckt: str
    ports: tuple


def read_net(path, subckt: str) -> Net:
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$", text, re.M | re.I)
    assert m, f"{path} has no .subckt {subckt}"
    return Net(Path(path).resolve(), subckt, tuple(w for w in m.group(1).split() if "=" not in w))


def instance(name: str, net: Net, pins: dict) -> str:
    """One plain instance: supplies on vdd / 0, the other pins from `pins` (pin name -> node)."""
    nodes = {SUP["power"]: "vdd", SUP["nwell"]: "vdd", SUP["ground"]: "0", SUP["pwell"]: "0", **pins}
    nodes = {k.upper(): v for k, v in nodes.items()}
    missing = [p for p in net.ports if p.upper() not in nodes]
    assert not missing, f"{net.subckt}: no node for pin(s) {missing}"
    return f"x{name} " + " ".join(nodes[p.upper()] for p in net.ports) + f" {net.subckt}"


def _header(corner: str) -> list:
    lib, section = models.library(corner)
    c = S.corner(corner)
    return [f".lib {lib} {section}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]


def _steps() -> list:
    """KLU and spec liberty's step control (a step ceiling, then charge and truncation-error
    control that shortens the step on every edge), from the ramp to one half period after its
    fall. On the path at tt it gives the 1 ps fixed ceiling's delays within 0.1 ps (of 376 ps)
    in 20 s instead of 99 s."""
    lib = S.spec()["liberty"]
    return [f".option klu chgtol={lib['chgtol']} trtol={lib['trtol']}",
            f".tran {lib['max_step']}n {{2*tedge+2*thalf}}"]


# ------------------------------------------------------------------------------ the chain

def chain_deck(net: Net, pin: str, ties: dict, corner: str, h: int) -> str:
    """The chain at fanout h for `net`'s input `pin`, side inputs held at `ties` ({pin: "vdd" |
    "0"}): ramp -> drivers (each driving h copies of the next: one goes on, h-1 dummies each
    loaded by h copies) -> sense -> stage -> h copies -> h*h copies. One deck per h (the product
    runs every h in one deck): each deck's steps then follow its own edges only, which is 2-3x
    faster in all than one deck of every h with 389 plain instances of the extracted inverter."""
    edge, half = LE["source_edge"], LE["half_period"]
    out = "Y"
    lines = [f"* independent chain deck: {net.subckt} pin {pin} ties {ties} at {corner}, h = {h}",
             *_header(corner), f".include {net.path}",
             f".param tedge={edge}n thalf={half}n",
             "vdd vdd 0 {vdd}",
             "vramp src 0 pwl(0 0 {tedge} 0 {2*tedge} {vdd} {tedge+thalf} {vdd} {2*tedge+thalf} 0)"]

    def cell(tag, a, y):
        lines.append(instance(tag, net, {pin: a, out: y, **ties}))

    node = "src"
    for k in range(1, LE["chain_drivers"] + 1):
        nxt = f"d{k}"
        cell(f"drv{k}", node, nxt)
        for j in range(h - 1):                          # dummies beside the next stage
            cell(f"dum{k}_{j}", nxt, f"d{k}m{j}")
            for i in range(h):                          # each dummy's own fanout-h load
                cell(f"duml{k}_{j}_{i}", f"d{k}m{j}", f"d{k}m{j}l{i}")
        node = nxt
    lines.append(f"vsense {node} a 0")
    cell("dut", "a", "y")
    level_in, copies = "y", 1
    for k in range(1, LE["chain_loads"] + 1):           # h copies on y, then h*h on their output
        copies *= h
        for i in range(copies):
            cell(f"ld{k}_{i}", level_in, f"l{k}")
        level_in = f"l{k}"
    meas = [".meas tran a_up when v(a)='vdd/2' rise=1",
            ".meas tran a_dn when v(a)='vdd/2' fall=1",
            ".meas tran y_up when v(y)='vdd/2' rise=1",
            ".meas tran y_dn when v(y)='vdd/2' fall=1",
            ".meas tran tlh param='y_up-a_dn'",
            ".meas tran thl param='y_dn-a_up'"]
    if h == LE["cin_fanout"]:
        meas += [".meas tran qa integ i(vsense) from=0 to={tedge+thalf}",
                 ".meas tran qb integ i(vsense) from={tedge+thalf} to={tedge+2*thalf}"]
    return "\n".join(lines + [*_steps(), *meas, ".end", ""])


def chain_point(net: Net, pin: str, ties: dict, corner: str, h: int, folder: Path) -> dict:
    """{rise, fall} (ns, named by the stage's output edge) at fanout h; at le.cin_fanout also
    c_in_rise, c_in_fall and c_in (pF, named by the input's edge)."""
    m = plain_ngspice.run(chain_deck(net, pin, ties, corner, h), folder, "chain")
    out = {"rise": m["tlh"] * 1e9, "fall": m["thl"] * 1e9}
    if h == LE["cin_fanout"]:
        vdd = S.corner(corner)["vdd"]
        up_first = m["a_up"] < m["a_dn"]
        q_up, q_dn = (m["qa"], m["qb"]) if up_first else (m["qb"], m["qa"])
        # i(vsense) flows from the driver into the pin: positive while the pin charges
        out["c_in_rise"], out["c_in_fall"] = q_up / vdd * 1e12, -q_dn / vdd * 1e12
        out["c_in"] = (out["c_in_rise"] + out["c_in_fall"]) / 2
    return out


def chain_points(by_h: dict) -> dict:
    """{h, rise, fall, c_in...} from {h: chain_point(...)} for every h of spec le.fanouts."""
    hs = list(LE["fanouts"])
    assert sorted(by_h) == sorted(hs), f"chain points at {sorted(by_h)}, le.fanouts {hs}"
    out = {"h": hs, "rise": [by_h[h]["rise"] for h in hs], "fall": [by_h[h]["fall"] for h in hs]}
    out.update({k: v for k, v in by_h[LE["cin_fanout"]].items() if k.startswith("c_in")})
    return out


def line(h, d) -> tuple:
    """(slope, intercept) of the least-squares line through (h, d)."""
    slope, intercept = np.polyfit(np.asarray(h, float), np.asarray(d, float), 1)
    return float(slope), float(intercept)


def mean_edge(pts: dict) -> list:
    return [(r + f) / 2 for r, f in zip(pts["rise"], pts["fall"])]


def tau_p_inv(inv_pts: dict) -> tuple:
    """(tau ns, p_inv) from the inverter's mean delay line: tau (h + p_inv)."""
    slope, intercept = line(inv_pts["h"], mean_edge(inv_pts))
    return slope, intercept / slope


def g_p(pts: dict, tau: float) -> dict:
    """{edge: (g, p)} for rise, fall (output edges) and mean, in units of tau."""
    out = {}
    for edge in ("rise", "fall", "mean"):
        d = mean_edge(pts) if edge == "mean" else pts[edge]
        slope, intercept = line(pts["h"], d)
        out[edge] = (slope / tau, intercept / tau)
    return out


# ------------------------------------------------------------------------------ the path

def path_deck(nets: dict, copies: list, corner: str) -> str:
    """spec le.path's path from plain instances: ramp -> unit inverter (fanout driver_fanout, its
    dummies unloaded) -> unit inverter (the same) -> stage 1 (x copies[0]) -> stage 2 -> stage 3
    -> le.path.load unit inverters -> fo4_fanout each. `nets`: {stage name: Net}, "inv" included;
    a stage is driven on A with its other inputs tied as the stage catalogue says."""
    from etchsizer.le.stages import kind            # the catalogue's ties (what is built, not measured)
    cfg, ch = LE["path"], S.spec()["characterisation"]
    edge, half, fan = LE["source_edge"], LE["half_period"], ch["fo4_fanout"]
    lines = [f"* independent path deck: {' -> '.join(cfg['stages'])} x {copies} at {corner}",
             *_header(corner), *sorted({f".include {n.path}" for n in nets.values()}),
             f".param tedge={edge}n thalf={half}n",
             "vdd vdd 0 {vdd}",
             "vramp src 0 pwl(0 0 {tedge} {vdd} {tedge+thalf} {vdd} {2*tedge+thalf} 0)"]

    def group(tag, stage, a, y, count):
        side = kind(stage).measured["A"]
        for i in range(count):
            lines.append(instance(f"{tag}_{i}", nets[stage], {"A": a, "Y": y, **side}))

    inv = "inv"
    group("d1", inv, "src", "d1", 1)
    group("d1x", inv, "d1", "d1x", cfg["driver_fanout"] - 1)
    group("d2", inv, "d1", "pin", 1)
    group("d2x", inv, "pin", "pinx", cfg["driver_fanout"] - 1)
    node = "pin"
    for i, (stage, k) in enumerate(zip(cfg["stages"], copies)):
        group(f"st{i + 1}", stage, node, f"s{i + 1}", k)
        node = f"s{i + 1}"
    group("ld", inv, node, "ld", cfg["load"])
    group("ldl", inv, "ld", "ldl", cfg["load"] * fan)
    return "\n".join(lines + [
        *_steps(),
        ".meas tran in_up when v(pin)='vdd/2' rise=1",
        ".meas tran in_dn when v(pin)='vdd/2' fall=1",
        f".meas tran out_up when v({node})='vdd/2' rise=1",
        f".meas tran out_dn when v({node})='vdd/2' fall=1",
        ".end", ""])


def path(nets: dict, copies: list, corner: str, folder: Path) -> dict:
    """{rise, fall}: path delays (ns) named by the path output's edge, each from the input edge
    that causes it (the earlier of the input's two edges causes the earlier output edge)."""
    m = plain_ngspice.run(path_deck(nets, copies, corner), folder, "path")
    ins = sorted([("up", m["in_up"]), ("dn", m["in_dn"])], key=lambda t: t[1])
    outs = sorted([("rise", m["out_up"]), ("fall", m["out_dn"])], key=lambda t: t[1])
    return {edge: (t_out - t_in) * 1e9 for (_, t_in), (edge, t_out) in zip(ins, outs)}
