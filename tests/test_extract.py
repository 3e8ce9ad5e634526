"""RC extraction of our cells and their kit counterparts, the same way; the netlists simulate."""

import pytest

from etchsizer import cells as C
from etchsizer.signoff import extract as X
from etchsizer import spec as S
from etchsizer.cell import logic_value

CELLS = list(C.CATALOGUE)


@pytest.fixture(scope="module")
def rc_dir(build_dir):
    return build_dir / "signoff"


@pytest.fixture(scope="module")
def extracted(rc_dir):
    out = {}
    for f in CELLS:
        cell = C.get(f)
        out[("ours", f)] = X.extract_cell(cell, rc_dir)
        out[("kit", f)] = X.extract_kit_cell(X.kit_counterpart(cell), rc_dir)
    return out


@pytest.mark.parametrize("who", ["ours", "kit"])
@pytest.mark.parametrize("func", CELLS)
def test_netlist_and_ports(extracted, func, who):
    cell = C.get(func)
    path, subckt, ports = extracted[(who, func)]
    assert subckt == (cell.name if who == "ours" else X.kit_counterpart(cell))
    assert path.name == f"{subckt}.rcx.spice"
    assert sorted(ports) == sorted(cell.ports)
    assert X.read_rcx(path) == (path, subckt, ports)
    text = path.read_text()
    assert any(line.startswith("R") for line in text.splitlines())      # extresist network
    assert any(line.startswith("C") for line in text.splitlines())      # cthresh 0


@pytest.mark.parametrize("func", CELLS)
def test_our_fingers_extracted(extracted, func):
    cell = C.get(func)
    path = extracted[("ours", func)].path
    fets = [l for l in path.read_text().splitlines() if l.startswith("X")]
    assert len(fets) == sum(d.nf for d in cell.devices)


def test_nothing_written_in_the_kit(extracted, rc_dir):
    kit_root = S.kit()["root"]
    for rcx in extracted.values():
        assert kit_root not in rcx.path.resolve().parents
    gds = rc_dir / "rcx" / X.kit_counterpart(C.get(CELLS[0]))
    assert any(p.suffix == ".ext" for p in gds.iterdir())     # Magic's files sit in our scratch folder


def test_dc_operating_point(extracted, rc_dir):
    """One ngspice run, kit combined library: every output at its rail for all-low and all-high inputs."""
    items = [(rcx, C.get(f)) for (who, f), rcx in extracted.items()]
    checks = X.dc_op_check(items, rc_dir / "rcx" / "dc_op")
    assert len(checks) == 2 * len(items)
    bad = [c for c in checks if not c.ok]
    assert not bad, bad
    assert (rc_dir / "rcx" / "dc_op" / ".spiceinit").read_text().strip() == "set num_threads=1"


def test_level_gate_edges():
    vdd = S.corner("tt")["vdd"]
    margin = S.spec()["signoff"]["dc_level_margin"] * vdd
    tiny = 1e-6
    for bit, rail in ((1, vdd), (0, 0.0)):
        for sign in (+1, -1):
            assert X.level_ok(rail + sign * (margin - tiny), bit, vdd)
            assert not X.level_ok(rail + sign * (margin + tiny), bit, vdd)


@pytest.mark.parametrize("expr,values,want", [
    ("~A", {"A": 0}, 1), ("~A", {"A": 1}, 0),
    ("~(A & B)", {"A": 1, "B": 1}, 0), ("~A & B", {"A": 0, "B": 1}, 1),
    ("A ^ ~B", {"A": 1, "B": 0}, 0), ("A | B", {"A": 0, "B": 0}, 0),
])
def test_logic_value(expr, values, want):
    assert logic_value(expr, values) == want


@pytest.mark.parametrize("expr", ["~~A", "A + B", "__import__('os')", "C"])
def test_logic_value_refuses(expr):
    with pytest.raises(S.SpecError):
        logic_value(expr, {"A": 0, "B": 0})
