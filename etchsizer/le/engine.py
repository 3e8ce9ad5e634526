"""Logical-effort engine: pure algebra over stage data (g, p, branching), no simulator.

Follows Digital System Clocking, ch. 7 (slide titles in brackets):
  Network, textbook_g, textbook_p   g and p from a gate's topology (Simple logic gates)
  keeper_conductance                a keeper as negative conductance (HLFF sizing example)
  size_path, path_delay,            path effort, best stage count, stage sizes (LE Path Delay,
  best_stage_count                  LE Path Delay Optimization)
  extra_buffering                   a K-stage cell plus N-K inverters (Additional buffering in simulation test bed)
  path_effort, branching            one node feeding several paths (Complex Multi-path Optimization)
  widths                            capacitances to finger widths through a fitted template
Delays are in tau, the time unit of d = tau (g h + p); `delay_ps` converts with a tau in ns.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from fractions import Fraction

from .. import spec as S
from ..cell import legal_width
from ..layout.stick import finger_limits

PS_PER_NS = 1000


class EngineError(S.EtchError, ValueError):
    """Stage data the engine cannot size: empty path, non-positive effort or load, bad network."""


def _le() -> dict:
    return S.spec()["le"]


def _ratio(ratio) -> Fraction:
    """Mobility ratio as an exact fraction (spec default), so textbook efforts come out exact."""
    value = Fraction(_le()["textbook_ratio"] if ratio is None else ratio)
    if value <= 0:
        raise EngineError(f"mobility ratio must be positive, got {ratio}")
    return value


# --------------------------------------------------------------------------- topology (Simple logic gates)
@dataclass(frozen=True)
class Network:
    """A pull-down or pull-up network: an input's transistor, or a series/parallel of networks.
    A series is listed from the output node towards the rail (its first part touches the output)."""
    kind: str                 # "input", "series" or "parallel"
    parts: tuple = ()
    name: str = ""

    @classmethod
    def input(cls, name: str) -> "Network":
        return cls("input", name=name)

    @classmethod
    def series(cls, *parts) -> "Network":
        return cls("series", _networks(parts))

    @classmethod
    def parallel(cls, *parts) -> "Network":
        return cls("parallel", _networks(parts))

    @property
    def depth(self) -> int:
        """Transistors on the longest path through the network."""
        if self.kind == "input":
            return 1
        depths = [part.depth for part in self.parts]
        return sum(depths) if self.kind == "series" else max(depths)


def _networks(parts) -> tuple:
    if not parts:
        raise EngineError("a series or parallel network needs at least one part")
    return tuple(Network.input(p) if isinstance(p, str) else p for p in parts)


def _transistors(net: Network, resistance: Fraction, at_output: bool = True):
    """Yield (input, width, touches output) sized so every path has at most `resistance`
    (in units of a width-1 device). A series shares its resistance in proportion to the depth of
    its parts, so the transistors of its longest path get equal widths (the textbook sizing)."""
    if net.kind == "input":
        yield net.name, 1 / resistance, at_output
        return
    for i, part in enumerate(net.parts):
        if net.kind == "series":
            yield from _transistors(part, resistance * part.depth / net.depth, at_output and i == 0)
        else:
            yield from _transistors(part, resistance, at_output)


def _sized(pulldown: Network, pullup: Network, ratio) -> tuple:
    """(input, width) of each transistor, p widths scaled by the ratio, and the output-node ones."""
    ratio = _ratio(ratio)
    n = list(_transistors(pulldown, Fraction(1)))
    p = [(name, w * ratio, out) for name, w, out in _transistors(pullup, Fraction(1))]
    if {t[0] for t in n} != {t[0] for t in p}:
        raise EngineError(f"pull-down inputs {sorted({t[0] for t in n})} differ from pull-up "
                          f"inputs {sorted({t[0] for t in p})}")
    return n + p, 1 + ratio


def textbook_g(pulldown: Network, pullup: Network, ratio=None) -> dict:
    """Logical effort per input: its gate width over the reference inverter's (1 + ratio)."""
    transistors, inverter = _sized(pulldown, pullup, ratio)
    g = {}
    for name, width, _ in transistors:
        g[name] = g.get(name, 0) + width / inverter
    return g


def textbook_p(pulldown: Network, pullup: Network, ratio=None) -> Fraction:
    """Parasitic delay: diffusion width on the output node over the inverter's (p_inv = 1)."""
    transistors, inverter = _sized(pulldown, pullup, ratio)
    return sum(width for _, width, at_output in transistors if at_output) / inverter


# --------------------------------------------------------------------------- keeper (HLFF sizing example)
@dataclass(frozen=True)
class KeeperEffect:
    kept: float      # fraction of the driver's conductance left to move the node
    g: float         # the stage's effective g: its g without the keeper over `kept`


def _conductance(width, kind: str, ratio: Fraction):
    if kind not in ("n", "p"):
        raise EngineError(f"device kind must be 'n' or 'p', got '{kind}'")
    if width <= 0:
        raise EngineError(f"device width must be positive, got {width}")
    return width if kind == "n" else width / ratio


def keeper_conductance(driver_width, driver_kind: str, keeper_width, keeper_kind: str,
                       ratio=None, g=1) -> KeeperEffect:
    """The keeper's conductance subtracted from the driver's: the same input capacitance now
    drives less current, so the stage's g rises by driver / (driver - keeper)."""
    ratio = _ratio(ratio)
    driver = _conductance(driver_width, driver_kind, ratio)
    keeper = _conductance(keeper_width, keeper_kind, ratio)
    if keeper >= driver:
        raise EngineError(f"the keeper ({keeper_kind} width {keeper_width}, {keeper} units) takes all of "
                          f"the driver's conductance ({driver_kind} width {driver_width}, {driver} units)")
    kept = (driver - keeper) / driver
    return KeeperEffect(kept=kept, g=g / kept)


# --------------------------------------------------------------------------- path sizing (14-17)
@dataclass(frozen=True)
class Stage:
    name: str
    g: float
    p: float
    b: float = 1.0            # branching at the stage's output: total load / on-path load


@dataclass(frozen=True)
class PathSizing:
    stages: tuple
    G: float
    B: float
    H: float
    F: float
    N: int                    # best stage count for F (the path itself has len(stages))
    f: float                  # stage effort with the path's own stage count
    caps: tuple               # input capacitance of every stage, first = c_in
    c_out: float
    D: float                  # delay in tau: len(stages) * f + sum(p)

    def delay_ps(self, tau_ns: float) -> float:
        return self.D * tau_ns * PS_PER_NS


def _check_stages(stages) -> tuple:
    stages = tuple(stages)
    if not stages:
        raise EngineError("a path needs at least one stage")
    for st in stages:
        if st.g <= 0 or st.p < 0 or st.b < 1:
            raise EngineError(f"stage {st.name}: need g > 0, p >= 0, b >= 1; "
                              f"got g={st.g}, p={st.p}, b={st.b}")
    return stages


def _check_positive(what: str, **values) -> None:
    for name, value in values.items():
        if not value > 0:
            raise EngineError(f"{name} must be a positive {what}, got {value}")


def _check_caps(**caps) -> None:
    _check_positive("capacitance", **caps)


def best_stage_count(F: float) -> int:
    """N = log F in base stage_per_fo4, rounded half up (Python's round() rounds half to even),
    at least 1. log2 keeps powers of two exact: log4(32) is 2.5, not 2.4999..."""
    _check_positive("path effort", F=F)
    steps = math.log2(F) / math.log2(_le()["stage_per_fo4"])
    return max(1, math.floor(steps + 0.5))


def path_effort(stages) -> float:
    """Product of g_i * b_i along a path (the internal-branching form of Complex Multi-path Optimization)."""
    return math.prod(st.g * st.b for st in _check_stages(stages))


def _caps_back(stages: tuple, c_out: float, f: float) -> tuple:
    """C_i = g_i b_i C_{i+1} / f, from the output back."""
    caps, load = [], c_out
    for st in reversed(stages):
        load = st.g * st.b * load / f
        caps.append(load)
    return tuple(reversed(caps))


def size_path(stages, c_in: float, c_out: float) -> PathSizing:
    """Equal stage effort f = F^(1/n) over the path's n stages (LE Path Delay Optimization)."""
    stages = _check_stages(stages)
    _check_caps(c_in=c_in, c_out=c_out)
    G = math.prod(st.g for st in stages)
    B = math.prod(st.b for st in stages)
    H = c_out / c_in
    F = G * B * H
    f = F ** (1 / len(stages))
    return PathSizing(stages=stages, G=G, B=B, H=H, F=F, N=best_stage_count(F), f=f,
                      caps=_caps_back(stages, c_out, f), c_out=c_out,
                      D=len(stages) * f + sum(st.p for st in stages))


def path_delay(stages, caps, c_out: float) -> float:
    """Delay in tau of given (e.g. rounded) stage input capacitances: sum(g_i h_i + p_i) with
    h_i = b_i C_{i+1} / C_i (LE Path Delay)."""
    stages = _check_stages(stages)
    caps = tuple(caps)
    if len(caps) != len(stages):
        raise EngineError(f"{len(caps)} capacitances for {len(stages)} stages")
    _check_caps(c_out=c_out, **{f"C{i}": c for i, c in enumerate(caps)})
    loads = caps[1:] + (c_out,)
    return sum(st.g * st.b * load / cap + st.p for st, cap, load in zip(stages, caps, loads))


# --------------------------------------------------------------------------- buffering (42-43)
@dataclass(frozen=True)
class Buffered:
    N: int                    # stages in all: max(K, best count), never fewer than the cell's
    cell: tuple               # the cell's stages, resized: their input capacitances
    buffers: tuple            # input capacitances of the N-K appended inverters
    sizing: PathSizing        # the whole chain, cell then inverters


def extra_buffering(cell_stages, c_in: float, c_out: float, p_inv: float) -> Buffered:
    """N = max(K, round(log4 G B H)); the cell's K stages and N-K inverters (g 1) share f."""
    cell = _check_stages(cell_stages)
    F = path_effort(cell) * c_out / c_in
    count = max(len(cell), best_stage_count(F))
    inverters = tuple(Stage(f"inv{k + 1}", g=1, p=p_inv) for k in range(count - len(cell)))
    sizing = size_path(cell + inverters, c_in, c_out)
    k = len(cell)
    return Buffered(N=count, cell=sizing.caps[:k], buffers=sizing.caps[k:], sizing=sizing)


# --------------------------------------------------------------------------- branching (22-25)
def branching(paths) -> list:
    """Branching b_k of a node feeding paths [(stages, c_out), ...]: with equal stage-effort
    products on every path, path k takes G_k C_out_k of the node's sum of G_j C_out_j."""
    weights = []
    for stages, c_out in paths:
        _check_caps(c_out=c_out)
        weights.append(path_effort(stages) * c_out)
    if len(weights) < 2:
        raise EngineError(f"branching needs at least two paths, got {len(weights)}")
    return [sum(weights) / w for w in weights]


# --------------------------------------------------------------------------- widths
@dataclass(frozen=True)
class Widths:
    devices: dict             # device -> (finger width um, fingers)
    notes: tuple


def _fingers(kind: str, total: float) -> int:
    """Fewest fingers of this kind that hold `total` um within the row's finger limit."""
    grid = S.spec()["devices"]["width_grid"]
    steps = round(S.snap(total, grid) / grid)
    limit = round(finger_limits()[kind] / grid)
    return max(1, -(-steps // limit))             # whole grid steps: a width at the limit is one finger


def _device_width(name: str, kind: str, total: float, nf: int | None = None) -> tuple:
    """(finger width, fingers, notes) for a total width: as few fingers as fit the row (or `nf`),
    each on the width grid and a width a model covers (raised to it otherwise)."""
    grid = S.spec()["devices"]["width_grid"]
    if kind not in ("n", "p"):
        raise EngineError(f"device {name}: kind must be 'n' or 'p', got '{kind}'")
    steps = round(S.snap(total, grid) / grid)
    nf = nf or _fingers(kind, total)
    w = S.snap(steps * grid / nf, grid)
    notes = []
    legal, why = legal_width(kind, w)
    if why:
        notes.append(f"{name}: finger {why}; total {S.snap(nf * legal, grid)} um instead of {S.snap(total, grid)} um")
        w = legal
    elif steps % nf:
        notes.append(f"{name}: {S.snap(total, grid)} um does not split evenly; {nf} x {w} um")
    return w, nf, notes


def widths(units: dict, c_unit: float, c_target: float, paired: tuple = ()) -> Widths:
    """Scale a fitted template {device: (kind, unit width um)} of input capacitance c_unit to
    c_target, then fold each device into fingers that fit the row (the drawer's limits). Devices
    of one `paired` group share gate columns (an inverter's n and p): they get the same finger
    count, the most any of them needs."""
    _check_caps(c_unit=c_unit, c_target=c_target)
    totals = {}
    for name, (kind, unit_w) in units.items():
        _check_positive("unit width", **{name: unit_w})
        totals[name] = unit_w * c_target / c_unit
    shared = {}
    for group in paired:
        unknown = set(group) - set(units)
        if unknown:
            raise EngineError(f"paired devices {sorted(unknown)} are not in the template {sorted(units)}")
        nf = max(_fingers(units[d][0], totals[d]) for d in group)
        shared.update({d: nf for d in group})
    devices, notes = {}, []
    for name, (kind, _) in units.items():
        w, nf, said = _device_width(name, kind, totals[name], shared.get(name))
        devices[name] = (w, nf)
        notes += said
    return Widths(devices=devices, notes=tuple(notes))
