"""Seeding: the reference inverter's widths, and every cell's widths from the engine.

The objective (spec le.seed): the least mean of FO4 rise and fall delay of the extracted inverter
at the fit corner, its p finger at the row's limit. The n width is scanned (every legal width on
the spec's step, then the 5 nm neighbours of the best): the nfet models change bin at 0.42 um,
so the delay is not smooth in wn and a secant or golden search could stop on the wrong side.

`size_cell` is the engine's entry point for a cell: its stages, its fixed data-input
capacitance and its load in, the widths of every stage out (plus N, f and the notes).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import spec as S
from . import engine, stages, table as T


class SeedError(S.EtchError, ValueError):
    """The engine cannot seed this cell as described."""


# ---------------------------------------------------------------- the reference inverter
def _fo4_ratio(wn: float, wp: float, work: Path) -> dict:
    from ..signoff.extract import extract_cell
    from ..sim import fo4
    corner = S.spec()["le"]["fit_corner"]
    cell = stages.kind("inv").build({"MN": wn, "MP": wp})
    cell = replace(cell, func=f"seed_inv_{round(wn * 1000)}")
    folder = Path(work) / cell.name
    rcx = extract_cell(cell, folder)
    got = fo4.fo4(rcx.path, rcx.subckt, corner, folder / "fo4")
    return {"wn": wn, "wp": wp, "rise": got["delay_rise"], "fall": got["delay_fall"]}


def scan_widths(step: float) -> list:
    """Legal n widths from the minimum to the row's finger limit on `step` (um), limit included."""
    from ..cell import legal_width
    from ..layout.stick import finger_limits
    devs = S.spec()["devices"]
    lo, hi = devs["nfet"]["w_min"], finger_limits()["n"]
    count = int(round((hi - lo) / step))
    points = [S.snap(lo + k * step, devs["width_grid"]) for k in range(count + 1)] + [hi]
    return sorted({legal_width("n", w)[0] for w in points if w <= hi + 1e-9})


def _mean(run: dict) -> float:
    return (run["rise"] + run["fall"]) / 2


def choose_inverter(work: Path, progress=None) -> dict:
    """The seed entry of the table: objective, wn, wp and every FO4 run of the scan that chose them."""
    from concurrent.futures import ThreadPoolExecutor
    from ..cell import legal_width
    from ..layout.stick import finger_limits
    sp = S.spec()
    le, grid = sp["le"], sp["devices"]["width_grid"]
    wp, n_limit = finger_limits()["p"], finger_limits()["n"]

    def fo4_at(wn):
        if progress:
            return progress.step(f"seed: FO4 of the extracted inverter at wn {wn:.3f} um", _fo4_ratio, wn, wp, work)
        return _fo4_ratio(wn, wp, work)

    with ThreadPoolExecutor(max_workers=le["jobs"]) as pool:
        runs = list(pool.map(fo4_at, scan_widths(le["seed"]["scan_step"])))
        best = min(runs, key=_mean)["wn"]
        done = {r["wn"] for r in runs}
        near = {legal_width("n", S.snap(best + d, grid))[0] for d in (-grid, grid)}
        near = sorted(w for w in near if w not in done and w <= n_limit + 1e-9)
        runs += list(pool.map(fo4_at, near))
    runs.sort(key=lambda r: r["wn"])
    chosen = min(runs, key=_mean)
    return {"objective": le["seed"]["objective"], "corner": le["fit_corner"], "view": "extracted",
            "wn": chosen["wn"], "wp": wp, "steps": runs}


# ---------------------------------------------------------------- cells from the engine
@dataclass
class CellSizing:
    stages: list                       # stage names, input to output
    caps: list                         # input capacitance of each stage, pF
    widths: list                       # per stage {device: (finger width um, fingers)}
    count: int                         # N: stages in all, the cell's and any appended inverters
    stage_effort: float                # f, shared by every stage of the N
    buffers: list                      # input capacitances (pF) of the N - K inverters the load asks for
    notes: list = field(default_factory=list)

    @property
    def extra_inverters(self) -> int:
        return len(self.buffers)


def _stage(table: dict, name: str) -> engine.Stage:
    mean = T.fit(table, name)["mean"]
    return engine.Stage(name, mean["g"], mean["p"])


def size_cell(names: list, c_in: float, c_load: float, table: dict | None = None,
              pair_fingers: bool = True) -> CellSizing:
    """Widths of a cell made of the fitted stages `names` (input to output), data input capacitance
    c_in (pF, fixed) and load c_load (pF), from the table's fit (spec le.fit_view, le.fit_corner).
    pair_fingers False folds each device on its own (a cell that draws one finger per device).

    As Digital System Clocking, ch. 7, Additional buffering in simulation test bed: N = max(K, round(log4 G H)); the cell's K stages are sized for
    the N-stage effort f, and the N - K inverters the load would also need are returned beside them."""
    table = table or T.load()
    if not names:
        raise SeedError("a cell needs at least one stage")
    notes = []
    path = [_stage(table, n) for n in names]
    sized = engine.extra_buffering(path, c_in, c_load, T.tau(table)["p_inv"])
    seed = table["seed"]
    widths = []
    for name, cap in zip(names, sized.cell):
        units, unit_notes = stages.unit_widths(name, seed["wn"], seed["wp"])
        c_unit = T.fit(table, name)["c_in"]
        kinds = stages.device_kinds(name)
        result = engine.widths({d: (kinds[d], w) for d, w in units.items()}, c_unit, cap,
                               stages.kind(name).paired if pair_fingers else ())
        widths.append(result.devices)
        notes += unit_notes + list(result.notes)
    return CellSizing(list(names), list(sized.cell), widths, sized.N, sized.sizing.f,
                      list(sized.buffers), notes)


def library_widths(stage: str, drive: int, table: dict | None = None) -> dict:
    """{device: (finger width, fingers)} of a one-stage library cell of drive k: data input
    capacitance k unit stages, an FO4 load."""
    table = table or T.load()
    c_unit = T.fit(table, stage)["c_in"]
    fanout = S.spec()["characterisation"]["fo4_fanout"]
    return size_cell([stage], drive * c_unit, fanout * drive * c_unit, table).widths[0]


# ---------------------------------------------------------------- latches
@dataclass
class LatchSizing:
    widths: dict                       # device -> finger width um (one finger each)
    notes: list


def _one_finger(stage_widths: dict, device: str, kind: str, as_name: str, notes: list) -> float:
    """The device's total width as one finger (the latch stick draws one finger per device), capped at
    the row's finger limit with a note."""
    from ..cell import legal_width
    from ..layout.stick import finger_limits
    w, nf = stage_widths[device]
    total = S.snap(w * nf, S.spec()["devices"]["width_grid"])
    one = legal_width(kind, min(total, finger_limits()[kind]))[0]
    if nf > 1:
        notes.append(f"{as_name}: {nf} x {w} um asked, one finger of {one} um drawn")
    return one


def latch_widths(drive: int = 1, table: dict | None = None) -> LatchSizing:
    """Widths of a latch of drive k (etchsizer.cells.latch) from the engine:
    - the data path D -> clocked inverter -> X -> inverter -> Q is a two-stage cell with a fixed data-input
      capacitance (spec cells.latch.data_cap) and an FO4 load of k unit inverters: its D devices and its
      output inverter take the engine's widths;
    - the clock devices of the crossed pair stay at the row minimum: the poly jog between them needs the
      channel, and the keeper (off while the input stage drives, so it never fights it) is minimum too;
    - the clock inverter drives one clock device of each clocked inverter: sized FO4 on that load."""
    table = table or T.load()
    sp = S.spec()
    devs, fanout = sp["devices"], sp["characterisation"]["fo4_fanout"]
    c_unit = T.fit(table, "inv")["c_in"]
    path = size_cell(["tinv", "inv"], sp["cells"]["latch"]["data_cap"], fanout * drive * c_unit, table,
                     pair_fingers=False)
    data, out = path.widths
    n_min, p_min = devs["nfet"]["w_min"], devs["pfet"]["w_min"]
    notes = []
    one = lambda stage, device, kind, name: _one_finger(stage, device, kind, name, notes)
    w = {"MNd": one(data, "MNA", "n", "MNd"), "MPd": one(data, "MPA", "p", "MPd"),
         "MNo": one(out, "MN", "n", "MNo"), "MPo": one(out, "MP", "p", "MPo"),
         "MNc": n_min, "MPc": p_min, "MNfc": n_min, "MPfc": p_min, "MNfb": n_min, "MPfb": p_min}
    seed = table["seed"]
    c_phase = c_unit * (w["MPc"] + w["MNfc"]) / (seed["wn"] + seed["wp"])   # gate capacitance per um as the inverter's
    clock = size_cell(["inv"], c_phase / fanout, c_phase, table, pair_fingers=False).widths[0]
    w["MNck"], w["MPck"] = one(clock, "MN", "n", "MNck"), one(clock, "MP", "p", "MPck")
    notes = [f"data path: N = {path.count}, f = {path.stage_effort:.2f}"] + path.notes + notes
    return LatchSizing(w, notes)
