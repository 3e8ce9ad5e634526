"""The engine's path check: a three-stage path sized by the engine from the
fitted table, built from copies of the extracted unit stages, simulated by a plain deck; the
engine's predicted delay beside the simulated one at each corner of spec le.path.

    FO4 driver -> stage 1 (x n1) -> stage 2 (x n2) -> stage 3 (x n3) -> load x 64 unit inverters (-> x 4 each)

The engine gives each stage's input capacitance (fit corner); the path uses the nearest whole
number of unit stages (the first is fixed at one), and the prediction is the engine's delay of
that rounded path, d = tau * sum(g h + p), with each stage's edge (rise or fall) as it occurs.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec as S
from ..sim import fo4, ngspice as sim, witness
from . import bench, engine, stages, table as T


def _cfg() -> dict:
    return S.spec()["le"]["path"]


def describe() -> str:
    cfg = _cfg()
    names = " -> ".join(cfg["stages"])
    return (f"Path {names} into {cfg['load']} unit inverters (each loaded by {S.spec()['characterisation']['fo4_fanout']} more), "
            f"input fixed at one unit inverter and driven at fanout {cfg['driver_fanout']}; sized by the engine "
            f"with the {S.spec()['le']['fit_view']} fit at {S.spec()['le']['fit_corner']}, each stage built from whole "
            "copies of its extracted unit stage. Predicted: the engine's delay of that path with each corner's fit; "
            "simulated: a plain deck of the extracted copies. Edges named by the path's output. The gate (spec "
            f"le.path.match): each edge within {cfg['match']['edge']:.1%}, the mean of both within {cfg['match']['mean']:.1%}.")


def copies(table: dict) -> list:
    """Whole unit stages per path stage (the first fixed at one) from the engine's sizing."""
    cfg = _cfg()
    names = cfg["stages"]
    path = [engine.Stage(n, T.fit(table, n)["mean"]["g"], T.fit(table, n)["mean"]["p"]) for n in names]
    c_unit = [T.fit(table, n)["c_in"] for n in names]
    sized = engine.size_path(path, c_unit[0], cfg["load"] * c_unit[0])
    return [1] + [max(1, round(c / u)) for c, u in zip(sized.caps[1:], c_unit[1:])]


def output_edges(count: int, out_edge: str) -> list:
    """Each stage's output edge, input to output, for a path of inverting stages ending in `out_edge`."""
    flip = {"rise": "fall", "fall": "rise"}
    edges = [out_edge]
    for _ in range(count - 1):
        edges.insert(0, flip[edges[0]])
    return edges


def predicted(table: dict, n: list, corner: str, out_edge: str) -> float:
    """The engine's delay (ns) of the path with n[i] unit copies per stage at `corner`."""
    cfg, view = _cfg(), S.spec()["le"]["fit_view"]
    names = cfg["stages"]
    caps = [k * T.fit(table, s, view=view, corner=corner)["c_in"] for k, s in zip(n, names)]
    c_out = cfg["load"] * T.fit(table, "inv", view=view, corner=corner)["c_in"]
    tau = T.tau(table, view, corner)["tau"]
    total = 0.0
    for i, (name, edge) in enumerate(zip(names, output_edges(len(names), out_edge))):
        fit = T.fit(table, name, view=view, corner=corner)[edge]
        h = (caps[i + 1] if i + 1 < len(caps) else c_out) / caps[i]
        total += fit["g"] * h + fit["p"]
    return tau * total


def _decks(nets: dict) -> dict:
    """One bench deck per stage kind, every side input at its non-controlling tie (a NAND2's B high)."""
    return {name: fo4.Deck(subckt, fo4.ports(path, subckt), "A", "Y", ties=stages.kind(name).measured["A"])
            for name, (path, subckt) in nets.items()}


def deck(nets: dict, n: list, corner: str) -> str:
    """The path of n[i] copies per stage, its FO4 driver and its load, at `corner`."""
    cfg, ch = _cfg(), S.spec()["characterisation"]
    names, fan, drv = cfg["stages"], ch["fo4_fanout"], cfg["driver_fanout"]
    vdd = sim.supply(corner)
    decks = _decks(nets)
    decks["inv"].cell("src", "d1", tag="drv1")
    decks["inv"].cell("d1", "d1x", copies=drv - 1, tag="drv1_dummy")
    decks["inv"].cell("d1", "a", tag="drv2")
    decks["inv"].cell("a", "ax", copies=drv - 1, tag="drv2_dummy")
    nodes = ["a"] + [f"s{i + 1}" for i in range(len(names))]
    for i, (stage, k) in enumerate(zip(names, n)):
        decks[stage].cell(nodes[i], nodes[i + 1], copies=k, tag=f"stage{i + 1}")
    decks["inv"].cell(nodes[-1], "l1", copies=cfg["load"], tag="load")
    decks["inv"].cell("l1", "l2", copies=cfg["load"] * fan, tag="load_load")
    t = bench.times()
    mid = sim.num(ch["delay_threshold"] * vdd)
    # the source rises first; two inverting drivers: the path input rises first too
    meas = []
    for out_edge, in_edge in (("fall", "rise"), ("rise", "fall")) if len(names) % 2 else (("rise", "rise"), ("fall", "fall")):
        meas.append(f".meas tran delay_{out_edge} trig v(a) val={mid} {in_edge}=1 targ v({nodes[-1]}) val={mid} {out_edge}=1")
    subckts = [fo4.scaled_subckt(*nets[s], k) for s, d in decks.items() for k in sorted(d.scales) if k > 1]
    includes = sorted({str(Path(p).resolve()) for p, _ in nets.values()})
    return "\n".join([
        f"* path check: {' -> '.join(names)} x {n}, load {cfg['load']}, corner {corner}",
        sim.corner_header(corner), *(f".include {p}" for p in includes), *subckts,
        f"vdd vdd 0 {sim.num(vdd)}", fo4.source_line("src", vdd, t),
        *(line for d in decks.values() for line in d.lines), *witness.lines("vdd", f"{t['stop']}n"),
        f".tran {sim.num(ch['tran_step'])}n {t['stop']}n", *meas, ".end"])


def _path_kinds() -> list:
    """The stage kinds a path deck holds: its stages and the inverter (driver and load)."""
    return sorted({"inv", *_cfg()["stages"]})


def unit_netlists(table: dict, work: Path) -> dict:
    """{stage: (extracted netlist, subckt)} of the path's stages at the table's unit widths."""
    from ..signoff.extract import extract_cell
    seed = table["seed"]
    out = {}
    for name in _path_kinds():
        rcx = extract_cell(stages.unit_cell(name, seed["wn"], seed["wp"]), Path(work) / name)
        out[name] = (rcx.path, rcx.subckt)
    return out


def run(table: dict, work: Path, progress=None, nets: dict | None = None) -> list:
    """[{corner, edge, predicted, simulated, copies}] for every corner of spec le.path. `nets`:
    {stage: (extracted netlist, subckt)} at the table's unit widths, if already extracted."""
    work = Path(work)
    nets = {name: nets[name] for name in _path_kinds()} if nets else unit_netlists(table, work / "stages")
    n = copies(table)
    rows = []
    for corner in _cfg()["corners"]:
        result = sim.run(deck(nets, n, corner), work / corner, name="path")
        witness.require(result.measures, corner, f"path check at {corner}")
        if progress:
            progress.done(f"path check at {corner} (copies {n})", result.seconds)
        for edge in ("rise", "fall"):
            rows.append({"corner": corner, "edge": edge, "copies": n,
                         "predicted": predicted(table, n, corner, edge),
                         "simulated": result.measures[f"delay_{edge}"] * 1e9})
    return rows


def misses(rows: list) -> list:
    """Rows (and per-corner means) where the engine's prediction is off the simulation by more than spec le.path.match."""
    tol = _cfg()["match"]
    out = []
    for r in rows:
        if abs(r["predicted"] / r["simulated"] - 1) > tol["edge"]:
            out.append(f"{r['corner']} {r['edge']}: predicted {r['predicted'] * 1e3:.1f} ps, simulated "
                       f"{r['simulated'] * 1e3:.1f} ps (edge tolerance {tol['edge']:.1%})")
    for corner in dict.fromkeys(r["corner"] for r in rows):
        pred = sum(r["predicted"] for r in rows if r["corner"] == corner)
        simd = sum(r["simulated"] for r in rows if r["corner"] == corner)
        if abs(pred / simd - 1) > tol["mean"]:
            out.append(f"{corner} mean: predicted {pred * 500:.1f} ps, simulated {simd * 500:.1f} ps "
                       f"(mean tolerance {tol['mean']:.1%})")
    return out


class PathCheckError(S.EtchError, RuntimeError):
    """The engine's path prediction misses the simulated path."""


def require(rows: list) -> None:
    bad = misses(rows)
    if bad:
        raise PathCheckError("path check: " + "; ".join(bad))
