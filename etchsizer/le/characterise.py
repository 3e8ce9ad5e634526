"""Fit the logical-effort table from ngspice runs of our own stages (Digital System Clocking, ch. 7, LE Characterization Setup for Static Gates).

    seed the reference inverter (FO4 balance on its extraction)
      -> every stage at its unit widths: schematic netlist, and RC extraction where the drawer draws it
      -> the chain bench for every stage, measured input, view and corner (one ngspice session each)
      -> tau and p_inv from the inverter's mean delay, g and p of every stage, edge and corner
      -> data/le_fit.yaml

    python -m etchsizer le [OUT]      # the table, then reports/le.md (scratch under <build>/le)
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec as S
from ..progress import Progress
from ..schematic import netlist
from . import bench, fit, seed, stages, table as T


def stage_netlists(wn: float, wp: float, work: Path) -> dict:
    """{stage: {view: (netlist path, subckt)}} at the unit widths of the seed (wn, wp)."""
    from ..signoff.extract import extract_cell
    views = S.spec()["le"]["views"]
    out = {}
    for name, kind in stages.KINDS.items():
        cell = stages.unit_cell(name, wn, wp)
        folder = Path(work) / name
        out[name] = {"schematic": (netlist.write(cell, folder / f"{cell.name}.spice"), cell.name)}
        if kind.drawable and "extracted" in views:
            rcx = extract_cell(cell, folder)
            out[name]["extracted"] = (rcx.path, rcx.subckt)
    return out


def chain_jobs(nets: dict) -> list:
    """(stage, pin, view, corner) for every chain session, inverter first."""
    corners = list(S.spec()["corners"])
    return [(name, pin, view, corner)
            for name, kind in stages.KINDS.items()
            for pin in kind.measured
            for view in nets[name]
            for corner in corners]


def run_chains(nets: dict, work: Path, progress: Progress) -> dict:
    """{(stage, pin, view, corner): chain points}, le.jobs sessions at a time."""
    jobs = chain_jobs(nets)

    def one(job):
        name, pin, view, corner = job
        path, subckt = nets[name][view]
        ties = stages.kind(name).measured[pin]
        got = bench.run_chain(path, subckt, corner, pin, ties, Path(work) / "chain" / name / pin / view / corner)
        progress.done(f"chain {name}.{pin} {view} {corner}", got["seconds"])
        return job, got

    with ThreadPoolExecutor(max_workers=S.spec()["le"]["jobs"]) as pool:
        return dict(pool.map(one, jobs))


def fit_table(points: dict) -> tuple[dict, dict]:
    """(tau by view and corner, fits by stage/view/corner/pin) from the chain points."""
    taus, fits = {}, {}
    for (name, pin, view, corner), pts in points.items():
        if name == "inv":                       # g_inv = 1: tau and p_inv come from the inverter alone
            t, p_inv = fit.tau_from_inverter(pts)
            taus.setdefault(view, {})[corner] = {"tau": t, "p_inv": p_inv}
    for (name, pin, view, corner), pts in points.items():
        entry = fit.fit_stage(pts, taus[view][corner]["tau"])
        entry = {"c_in": pts["c_in"], **entry,
                 "points": {k: list(pts[k]) for k in ("h", "delay_rise", "delay_fall", "energy_rise", "energy_fall")}}
        fits.setdefault(name, {}).setdefault(view, {}).setdefault(corner, {})[pin] = entry
    return taus, fits


def characterise(work: Path, progress: Progress | None = None) -> tuple[dict, dict]:
    """(the whole table, {stage: (extracted netlist, subckt)} of the drawn stages), from scratch under `work`."""
    progress = progress or Progress("le")
    work = Path(work)
    seeded = progress.step("seed: the reference inverter", seed.choose_inverter, work / "seed", progress)
    nets = progress.step(f"stages at wn {seeded['wn']:.3f} / wp {seeded['wp']:.3f} um: netlists and extractions",
                         stage_netlists, seeded["wn"], seeded["wp"], work / "stages")
    points = progress.step("chain sessions", run_chains, nets, work, progress)
    taus, fits = fit_table(points)
    table = {"seed": seeded, "stages": {}, "tau": taus}
    for name in stages.KINDS:
        units, notes = stages.unit_widths(name, seeded["wn"], seeded["wp"])
        table["stages"][name] = {"units": units, "notes": notes, "drawable": stages.kind(name).drawable,
                                 "fits": fits[name]}
    return table, {name: views["extracted"] for name, views in nets.items() if "extracted" in views}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    work = S.out_dir(argv, "le")
    progress = Progress("le")
    table, extracted = characterise(work, progress)
    print(f"wrote {T.write(table)}")
    from . import report
    for written in report.write(table, work / "report", progress, extracted):
        print(f"wrote {written}")
    return 0
