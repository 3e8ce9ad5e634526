"""The trimmed model library gives the same numbers as the kit's combined library, faster."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from etchsizer import cells
from etchsizer.sim import models
from etchsizer.schematic import netlist
from etchsizer.sim import ngspice as sim
from etchsizer import spec as S

CORNERS = list(S.spec()["corners"])

# An inverter of every FET the trimmed library keeps: the cell's own (nfet_01v8 + pfet_01v8_hvt)
# and one of special_nfet_01v8 (both of its width bins) + pfet_01v8. One transient: two full
# edges, then the input held at a quarter, half and three quarters of the supply (operating
# points, read once settled). (ngspice -b loses .meas results when a deck has .dc and .tran.)
DECK = """* trimmed versus full model library
{header}
.include {cell_netlist}
vdd vdd 0 {vdd}
vin a 0 pwl(0 0 0.1n 0 0.15n {vdd} 0.6n {vdd} 0.65n 0 1.2n 0 1.25n {q1} 1.6n {q1} 1.65n {mid}
+ 2.0n {mid} 2.05n {q3})
xinv a y vdd 0 vdd 0 es_sc_hd__inv_1
xload y z vdd 0 vdd 0 es_sc_hd__inv_1
xsn1 y2 a 0 0 sky130_fd_pr__special_nfet_01v8 w=0.40 l=0.15
xsn2 y2 a 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
xsp y2 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
cy2 y2 0 2f
.tran 1p 2.4n
.meas tran tphl trig v(a) val={mid} rise=1 targ v(y) val={mid} fall=1
.meas tran tplh trig v(a) val={mid} fall=1 targ v(y) val={mid} rise=1
.meas tran tphl2 trig v(a) val={mid} rise=1 targ v(y2) val={mid} fall=1
.meas tran tplh2 trig v(a) val={mid} fall=1 targ v(y2) val={mid} rise=1
.meas tran q_in integ i(vin) from=0 to=0.6n
.meas tran q_dd integ i(vdd) from=0 to=1.2n
.meas tran vy_q1 find v(y) at=1.55n
.meas tran vy_mid find v(y) at=1.95n
.meas tran vy2_mid find v(y2) at=1.95n
.meas tran idd_mid find i(vdd) at=1.95n
.meas tran vy_q3 find v(y) at=2.35n
.end
"""


def _deck(corner, library, cell_netlist):
    vdd = sim.supply(corner)
    return DECK.format(header=sim.corner_header(corner, library), cell_netlist=cell_netlist,
                       vdd=vdd, q1=sim.num(vdd / 4), mid=sim.num(vdd / 2), q3=sim.num(3 * vdd / 4))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("models")
    cell_netlist = netlist.write(cells.get("inv_1"), root / "es_sc_hd__inv_1.spice")
    jobs = [(corner, kind) for corner in CORNERS for kind in ("full", "trimmed")]

    def run(job):
        corner, kind = job
        lib = models.full_library(corner) if kind == "full" else models.library(corner)
        return sim.run(_deck(corner, lib, cell_netlist), root / f"{corner}_{kind}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(run, jobs)))


@pytest.mark.parametrize("corner", CORNERS)
def test_trimmed_library_gives_identical_numbers(runs, corner):
    full, trimmed = runs[(corner, "full")], runs[(corner, "trimmed")]
    assert len(full.measures) >= 11
    assert trimmed.measures == full.measures
    print(f"\n{corner}: full library {full.seconds:.2f} s, trimmed {trimmed.seconds:.2f} s")


def test_a_damaged_library_is_noticed(runs, tmp_path):
    """The identity check can fail: shift one kept parameter by 10 mV and the numbers move;
    drop it and ngspice stops. The parameter is the threshold of the model the cell's pfet uses
    (its nfet may be the narrow special model, which has no such switch)."""
    from etchsizer import cells as C
    from etchsizer.cell import model_name
    path, section = models.library("tt")
    text = path.read_text()
    mp = C.get("inv_1").device("MP")
    key = f".param sw_vth0_{model_name(mp.kind, mp.w)} = "
    assert key in text
    shifted = tmp_path / "shifted.lib.spice"
    assert text[text.index(key) + len(key)] == "{"
    shifted.write_text(text.replace(key + "{", key + "{0.01+", 1))
    cell_netlist = next(runs[("tt", "full")].folder.parent.glob("*.spice"))
    moved = sim.run(_deck("tt", (shifted, section), cell_netlist), tmp_path / "shifted")
    assert moved.measures != runs[("tt", "full")].measures
    dropped = tmp_path / "dropped.lib.spice"
    lines = text.splitlines()
    gone = lines.index(next(line for line in lines if line.startswith(key)))
    dropped.write_text("\n".join(lines[:gone] + lines[gone + 1:]) + "\n")
    with pytest.raises(sim.SimError):
        sim.run(_deck("tt", (dropped, section), cell_netlist), tmp_path / "dropped")


def test_trimmed_library_starts_much_faster(runs):
    full = sum(r.seconds for (c, kind), r in runs.items() if kind == "full")
    trimmed = sum(r.seconds for (c, kind), r in runs.items() if kind == "trimmed")
    print(f"\nngspice run, all corners: full {full:.2f} s, trimmed {trimmed:.2f} s")
    assert trimmed * 3 < full


def test_corners_differ(runs):
    """The sections really are different corners (a trimmer that mixed them up would not be)."""
    tt, ss = runs[("tt", "trimmed")].measures, runs[("ss", "trimmed")].measures
    assert ss["tphl"] > tt["tphl"] and ss["tplh"] > tt["tplh"]


def test_library_holds_only_the_spec_fets():
    path, section = models.library("tt")
    text = path.read_text().lower()
    for dev in models.devices():
        assert f".subckt  {dev}" in text or f".subckt {dev}" in text
    for other in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res"):
        assert f".subckt  {other} " not in text and f".subckt {other} " not in text
    for sec in models.sections():
        assert f".lib {sec}\n" in text and f".endl {sec}\n" in text
    assert section == S.corner("tt")["section"]
    # each corner's section is smaller than the kit's file of every FET's continuous models
    every_fet = S.kit()["models"].parent.joinpath("continuous/models_fet.spice").stat().st_size
    for sec in models.sections():
        body = text[text.index(f".lib {sec}\n"):text.index(f".endl {sec}\n")]
        assert len(body) < every_fet, sec


def test_library_is_outside_the_repository_and_rebuilt_when_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("ES_CACHE", str(tmp_path))
    path, _ = models.library("ss")
    assert path.is_file() and tmp_path in path.parents
    assert S.REPO not in path.parents
    path.unlink()
    again, _ = models.library("ss")
    assert again == path and again.is_file()


def test_unknown_device_is_refused():
    lines = [".param a = 1"]
    with pytest.raises(models.ModelTrimError, match="nosuchfet"):
        models.trim(models._pieces(lines), ["nosuchfet"])


def test_nokit_is_refused():
    with pytest.raises(S.SpecError, match="nokit"):
        models.library("tt", kit="nokit")


def test_nokit_from_the_command_line():
    env = dict(os.environ, ES_KIT="nokit")
    proc = subprocess.run([sys.executable, "-m", "etchsizer", "models"], env=env,
                          capture_output=True, text=True, cwd=S.REPO)
    assert proc.returncode != 0
    assert "nokit" in proc.stderr and proc.stdout == ""


def test_command_line_prints_the_path():
    proc = subprocess.run([sys.executable, "-m", "etchsizer", "models"], capture_output=True,
                          text=True, cwd=S.REPO)
    assert proc.returncode == 0
    assert proc.stdout.strip() == str(models.build())
