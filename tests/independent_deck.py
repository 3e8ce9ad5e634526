"""The independent FO4 deck (tests/cases/independent/fo4.sp: plain deck text kept apart from the
product's deck builders), filled in and run with plain
ngspice: no etchsizer runner, no bench code. Any single-input inverting cell runs in it, behind a
wrapper subcircuit in the deck's port order when its netlist orders the ports otherwise."""
import hashlib
import os
import re
import string
import subprocess
import threading
from pathlib import Path

from etchsizer.sim import fo4 as bench
from etchsizer.sim import models
from etchsizer import spec as S

DECK = Path(__file__).parent / "cases" / "independent" / "fo4.sp"
DECK_PORTS = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]


def subckt_ports(netlist: Path, subckt: str) -> list:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s+([^\n]*)$", text, re.M | re.I)
    assert m, f"{netlist} has no .subckt {subckt}"
    return [w for w in m.group(1).split() if "=" not in w]


def wrapped(netlist: Path, subckt: str, folder: Path) -> tuple:
    """(file to include, subckt name to instantiate) with the ports in the deck's order."""
    ports = subckt_ports(netlist, subckt)
    assert sorted(p.upper() for p in ports) == sorted(DECK_PORTS), ports
    if [p.upper() for p in ports] == DECK_PORTS:
        return Path(netlist), subckt
    by_name = {p.upper(): p for p in ports}
    wrapper = folder / "wrapper.spice"
    wrapper.write_text(f".include {Path(netlist).resolve()}\n"
                       f".subckt es_indep_dut {' '.join(DECK_PORTS)}\n"
                       f"xdut {' '.join(by_name[p.upper()].upper() for p in ports)} {subckt}\n"
                       ".ends es_indep_dut\n")
    return wrapper, "es_indep_dut"


_RUNS = {}                           # deck key -> figures: one run per distinct deck in a test process
_LOCKS = {}
_GUARD = threading.Lock()


def run_independent(corner: str, netlist: Path, folder: Path, subckt: str = "es_sc_hd__inv_1") -> dict:
    """Figures of the deck in ns and pF. A test process runs each distinct deck once (the report's,
    the bench's and the clocked-storage bench's checks all ask for the reference inverter's): the
    key is the filled-in deck without the netlist's path, the subckt and the netlist's text."""
    ch = S.spec()["characterisation"]
    lib, section = models.library(corner)
    corner_spec = S.corner(corner)
    folder.mkdir(parents=True, exist_ok=True)
    include, name = wrapped(netlist, subckt, folder)
    fill = dict(lib=lib, section=section, temp=corner_spec["temp"], vdd=corner_spec["vdd"],
                cell=name, half=ch["fo4_half_period"], edge=ch["fo4_source_edge"], step=ch["indep_step"])
    deck = string.Template(DECK.read_text()).substitute(netlist=include, **fill)
    # The wrapper (when there is one) follows from the netlist and the subckt name alone.
    key = hashlib.sha256("\n".join((string.Template(DECK.read_text()).substitute(netlist="", **fill),
                                     subckt, Path(netlist).read_text())).encode()).hexdigest()
    with _GUARD:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _RUNS:
            _RUNS[key] = _run(deck, folder)
        return dict(_RUNS[key])


def _run(deck: str, folder: Path) -> dict:
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "indep.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "indep.sp"], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "indep.log").write_text(proc.stdout + proc.stderr)
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+.\deE]+)", proc.stdout, re.M))
    assert proc.returncode == 0 and "failed" not in proc.stdout + proc.stderr, folder
    out = {k: float(found[k]) * 1e9 for k in bench.TIME_FIGURES}
    out.update({k: float(found[k]) * 1e12 for k in ("cap_rise", "cap_fall")})
    return out
