"""The demonstration block: an ORFS sky130hd run using every cell of ours, then sign-off of its
merged GDS (KLayout deck + Magic full DRC, Magic/netgen LVS), its timing at every spec corner,
and a read-back of what the flow used (SDC, limits, derates, Liberty, RC rules) against spec.yaml.

The flow runs once per session (`python -m etchsizer.block.flow`, about 2 minutes on 8 cores); the
damaged-copy cases below reuse its outputs and must each fail their gate.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from etchsizer.block import config as BC
from etchsizer.block import flow as BF
from etchsizer.block import netlist as BN
from etchsizer.block import readback as BR
from etchsizer.block import signoff as BS
from etchsizer import cells as C
from etchsizer.signoff import drc
from etchsizer.signoff import lvs as L
from etchsizer import spec as S

# The views the block is built from (views/ unless a session points elsewhere).
VIEWS = Path(os.environ.get("ES_BLOCK_VIEWS", BC.VIEWS))


@pytest.fixture(scope="module")
def block_run(build_dir):
    """One CLI run: flow + sign-off; returns (exit code, printed summary, summary.json, out folder)."""
    out = build_dir / "block"
    out.mkdir()
    marker = out / "started"
    marker.write_text("")
    time.sleep(0.01)
    proc = subprocess.run([sys.executable, "-m", "etchsizer", "block", str(out), "--views", str(VIEWS)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    summary = json.loads((out / "summary.json").read_text()) if (out / "summary.json").is_file() else {}
    return proc, summary, out, marker


@pytest.fixture(scope="module")
def run(block_run):
    return BF.flow_run(block_run[2])


def _explain(block_run) -> str:
    proc = block_run[0]
    return f"exit {proc.returncode}\n{proc.stdout[-3000:]}\n{proc.stderr[-3000:]}"


# ------------------------------------------------------------------ the run and its summary
def test_cli_passes_and_prints_summary(block_run):
    proc, summary, _, _ = block_run
    assert proc.returncode == 0, _explain(block_run)
    assert proc.stdout.startswith(f"block {S.spec()['block']['design']}: PASS"), _explain(block_run)
    assert "times: flow" in proc.stdout
    print(proc.stdout)
    assert summary["passed"] is True


def test_flow_writes_nothing_into_flow_home(block_run):
    marker = block_run[3]
    flow_home = S.env_dir("FLOW_HOME")
    newer = [p for p in flow_home.rglob("*") if p.is_file() and p.stat().st_mtime > marker.stat().st_mtime]
    assert newer == []


def test_every_cell_of_ours_in_final_netlist(run, block_run):
    used = BN.our_cells_used(run.result("6_final.v"))
    assert set(used) == {c.name for c in C.all_cells()}
    assert all(n > 0 for n in used.values()), used
    assert block_run[1]["cells_used"] == used


def test_our_cells_in_merged_gds_are_as_drawn(block_run):
    assert block_run[1]["cells_changed"] == {c.name: 0 for c in C.all_cells()}


def test_drc_zero_both_tools(block_run):
    res = block_run[1]["drc"]
    assert sorted(res) == ["klayout", "magic"]
    for tool, r in res.items():
        drc.gate(r["count"], f"block {tool} DRC")
        assert r["reasons"] == {}


def test_drc_report_read_back(block_run):
    """The KLayout report on disk holds no item (read independently of the runner)."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(block_run[1]["drc"]["klayout"]["report"])
    assert db.top_cell_name == S.spec()["block"]["design"]
    assert db.num_items() == 0


def test_lvs_match(block_run):
    lv = block_run[1]["lvs"]
    assert lv["ok"], lv["problems"]
    for report in lv["reports"]:
        text = Path(report).read_text()
        assert L.parse_report(text) == []
        assert re.findall(r"Final result: (.*)", text)[-1].strip() == L.MATCH


def test_timing_met_at_spec_period_every_corner(block_run):
    timing = block_run[1]["timing"]
    assert sorted(timing) == sorted(S.spec()["corners"])
    for corner, t in timing.items():
        print(f"{corner}: worst setup slack {t['setup_ws']:.3f} ns, worst hold slack {t['hold_ws']:.3f} ns")
        assert t["setup_ws"] >= 0 and t["hold_ws"] >= 0, (corner, t)
        assert t["limit_violations"] == {k: 0 for k in BS.LIMIT_CHECKS}, (corner, t)


# ------------------------------------------------------------------ what the flow used vs spec.yaml
def test_final_sdc_matches_spec(run):
    assert BR.sdc_drift(run.result("6_final.sdc").read_text()) == []


def test_every_stage_sdc_matches_spec(run):
    """Each stage's SDC; ORFS's updated_clks.sdc is its own what-if period, not a constraint used."""
    sdcs = [p for p in sorted(run.results.glob("*.sdc")) if p.name != "updated_clks.sdc"]
    assert len(sdcs) >= 5
    for p in sdcs:
        assert BR.sdc_drift(p.read_text()) == [], p.name


def test_flow_used_spec_liberty_rc_and_no_derate(run, block_run):
    views = BC.default_views(block_run[2], VIEWS)
    assert BR.flow_drift(run, views) == []


def test_signoff_sta_used_each_corner_pairing(block_run):
    timing = block_run[1]["timing"]
    for corner, t in timing.items():
        rc = S.corner(corner)["rc"]
        assert Path(t["rc_rules"]) == BC.rc_rules(corner)
        assert f".{rc}." in Path(t["rc_rules"]).name
        assert Path(t["liberty"][0]).stem == S.corner(corner)["kit_liberty"]
        log = Path(t["log"]).read_text()
        assert f"Reading extraction model file {BC.rc_rules(corner)}" in log
    assert block_run[1]["drift"] == []


# ------------------------------------------------------------------ the read-back gate itself
def _spec_sdc(**override) -> str:
    """An SDC as OpenSTA's write_sdc prints it (4 decimals), from the spec's values."""
    b = S.spec()["block"]
    v = {"period": b["sdc"]["clock_period"], "port": b["sdc"]["clock_port"],
         "input": b["sdc"]["input_delay"], "output": b["sdc"]["output_delay"], **b["limits"]}
    v.update(override)
    f = lambda x: x if isinstance(x, str) else f"{x:.4f}"
    lines = [f"create_clock -name {v['port']} -period {f(v['period'])} [get_ports {{{v['port']}}}]",
             f"set_input_delay {f(v['input'])} -clock [get_clocks {{{v['port']}}}] -add_delay [get_ports {{din}}]",
             f"set_output_delay {f(v['output'])} -clock [get_clocks {{{v['port']}}}] -add_delay [get_ports {{dout}}]"]
    for lim in ("max_transition", "max_capacitance", "max_fanout"):
        if v[lim] is not None:
            lines.append(f"set_{lim} {f(v[lim])} [current_design]")
    return "\n".join(lines + v.get("extra", [])) + "\n"


def test_sdc_gate_passes_spec_values():
    assert BR.sdc_drift(_spec_sdc()) == []
    period = S.spec()["block"]["sdc"]["clock_period"]
    assert BR.sdc_drift(_spec_sdc(period=f"{period:.6f}")) == []      # more digits, same value


@pytest.mark.parametrize("key", ["period", "input", "output", "max_transition", "max_capacitance", "max_fanout"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_sdc_gate_fails_one_digit_off(key, sign):
    """One unit in the last printed digit off the spec value, each side, each number."""
    b = S.spec()["block"]
    spec_value = {"period": b["sdc"]["clock_period"], "input": b["sdc"]["input_delay"],
                  "output": b["sdc"]["output_delay"], **b["limits"]}[key]
    assert BR.sdc_drift(_spec_sdc(**{key: spec_value + sign * 1e-4}))
    assert BR.sdc_drift(_spec_sdc(**{key: f"{spec_value + sign * 1e-5:.5f}"}))     # printed finer


@pytest.mark.parametrize("missing", ["max_transition", "max_capacitance", "max_fanout"])
def test_sdc_gate_fails_missing_limit(missing):
    assert any(missing in p for p in BR.sdc_drift(_spec_sdc(**{missing: None})))


def test_sdc_gate_fails_derate_and_clock_port():
    assert any("derates" in p for p in BR.sdc_drift(_spec_sdc(extra=["set_timing_derate -late 1.0500"])))
    assert any("clock port" in p for p in BR.sdc_drift(_spec_sdc(port="clk2")))


# ------------------------------------------------------------------ damaged copies must fail
def _damaged_gds(src: Path, dst: Path, edit) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly, ly.top_cell())
    ly.write(str(dst))
    return dst


def _li1_box(ly, top, width: float):
    """An li1 bar of `width` with the minimum area, beside the die (clear of every shape)."""
    import math

    import klayout.db as kdb
    rules, grid = S.spec()["rules"], S.spec()["grid"]
    length = math.ceil(rules["li_min_area"] / rules["li_width"] / grid) * grid
    bbox = top.dbbox()
    x0 = S.snap(bbox.right + 10 * rules["li_space"])
    y0 = S.snap(bbox.bottom + 10 * rules["li_space"])
    top.shapes(ly.layer(*S.layer("li1"))).insert(kdb.DBox(x0, y0, x0 + width, y0 + length))


def test_block_drc_gate_just_inside_and_just_past(run, tmp_path):
    """A minimum-width li1 bar added to the merged GDS passes both tools; one grid step narrower fails both."""
    rules, grid = S.spec()["rules"], S.spec()["grid"]
    ours = [c.name for c in C.all_cells()]
    top = run.design
    inside = _damaged_gds(run.result("6_final.gds"), tmp_path / "inside.gds",
                          lambda ly, t: _li1_box(ly, t, rules["li_width"]))
    past = _damaged_gds(run.result("6_final.gds"), tmp_path / "past.gds",
                        lambda ly, t: _li1_box(ly, t, rules["li_width"] - grid))
    ok = BS.drc(inside, top, ours, tmp_path / "inside")
    bad = BS.drc(past, top, ours, tmp_path / "past")
    assert [r.count for r in ok] == [0, 0], [r.line() for r in ok]
    assert all(r.count > 0 for r in bad), [r.line() for r in bad]
    with pytest.raises(drc.DrcError):
        drc.require_clean(bad)


def test_pin_copy_draws_every_pin_shape(run, tmp_path):
    import klayout.db as kdb
    out = BS.pins_to_drawing(run.result("6_final.gds"), tmp_path / "drawn.gds")
    ly = kdb.Layout()
    ly.read(str(out))
    top = ly.top_cell()
    copied = 0
    for (pl, pd), (dl, dd) in BS.pin_layer_pairs():
        if ly.find_layer(pl, pd) is None:
            continue
        pins = kdb.Region(top.begin_shapes_rec(ly.find_layer(pl, pd)))
        drawn = kdb.Region(top.begin_shapes_rec(ly.layer(dl, dd)))
        assert (pins - drawn).is_empty(), (pl, pd)
        copied += pins.count()
    assert copied > 0


@pytest.fixture(scope="module")
def lvs_parts(block_run):
    lv = block_run[1]["lvs"]
    return Path(lv["layout"]), Path(lv["schematic"])


def _netgen(layout, schematic, workdir, tag):
    workdir.mkdir(parents=True, exist_ok=True)
    return L.netgen(layout, schematic, S.spec()["block"]["design"], S.kit()["netgen_setup"], workdir, tag)


def test_lvs_gate_fails_swapped_nets(lvs_parts, tmp_path):
    """Two of our inverters' inputs swapped in the schematic: netgen must not match."""
    from etchsizer.schematic import netlist
    layout, schematic = lvs_parts
    cell = C.get("inv_1")
    k = 1 + BN._spice_subckts(netlist.spice(cell))[cell.name].index(cell.inputs[0])
    lines = schematic.read_text().splitlines()
    idx = [i for i, ln in enumerate(lines) if ln.startswith("X") and ln.split()[-1] == cell.name][:2]
    a = [ln.split() for ln in (lines[idx[0]], lines[idx[1]])]
    assert a[0][k] != a[1][k]
    a[0][k], a[1][k] = a[1][k], a[0][k]
    for i, words in zip(idx, a):
        lines[i] = " ".join(words)
    bad = tmp_path / "swapped.spice"
    bad.write_text("\n".join(lines) + "\n")
    assert _netgen(layout, schematic, tmp_path / "ok", "ok").ok
    verdict = _netgen(layout, bad, tmp_path / "bad", "bad")
    assert not verdict.ok and verdict.problems


def test_lvs_gate_fails_wrong_width(lvs_parts, tmp_path):
    """Our inv_1's nfet 10 % wider in the schematic: a property error, not a match."""
    layout, schematic = lvs_parts
    cell = C.get("inv_1")
    n = next(d for d in cell.devices if d.kind == "n")
    text = schematic.read_text()
    start = text.index(f".SUBCKT {cell.name}")
    end = text.index(".ENDS", start)
    body = text[start:end].replace(f"w='{n.w:g}'", f"w='{n.w * 1.1:g}'", 1)
    assert body != text[start:end]
    bad = tmp_path / "wide.spice"
    bad.write_text(text[:start] + body + text[end:])
    verdict = _netgen(layout, bad, tmp_path / "bad", "bad")
    assert not verdict.ok and verdict.problems
    assert any("property errors" in p.lower() for p in verdict.problems), verdict.problems


def test_lvs_gate_fails_removed_instance(run, lvs_parts, tmp_path):
    """One of our inv_4 instances deleted from the merged GDS: extraction then netgen must not match."""
    name = C.get("inv_4").name

    def drop_one(ly, top):
        inst = next(i for i in top.each_inst() if i.cell.name == name)
        inst.delete()
    gds = _damaged_gds(run.result("6_final.gds"), tmp_path / "dropped.gds", drop_one)
    layout, _ = BS.extract(gds, run.design, [c.name for c in C.all_cells()], tmp_path / "extract")
    verdict = _netgen(layout, lvs_parts[1], tmp_path / "bad", "bad")
    assert not verdict.ok and verdict.problems


# ------------------------------------------------------------------ netlist plumbing
def test_lvs_netlist_is_final_verilog_plus_supply_only_cells(run, block_run):
    powered = BN.read_verilog(Path(block_run[1]["lvs"]["schematic"]).with_name(f"{run.design}.powered.v"))
    final = BN.read_verilog(run.result("6_final.v"))
    assert BN.same_as_final(powered, final) == []
    # an instance missing from the LVS netlist, or a signal instance added, is caught
    short = BN.Netlist(powered.name, powered.ports, [i for i in powered.instances if i[0] != final.instances[0][0]])
    assert BN.same_as_final(short, final)
    extra = BN.Netlist(powered.name, powered.ports, powered.instances + [("xtra", final.instances[0][1], {})])
    assert BN.same_as_final(extra, final)
    assert len(powered.instances) > len(final.instances)      # fill and tap cells added back


def test_schematic_refuses_unpowered_cell(tmp_path):
    cell = C.get("inv_1")
    pins = {p: p for p in cell.ports if p != S.spec()["library"]["supplies"]["pwell"]}
    net = BN.Netlist("t", list(pins), [("u0", cell.name, pins)])
    with pytest.raises(BS.BlockError, match="supply pins"):
        BN.schematic_spice(net, tmp_path / "t.spice")


def test_inputs_written_from_spec(tmp_path):
    assert BR.sdc_drift(BC.sdc_text()) == []
    views = BC.Views(lef=tmp_path / "x.lef", libs={c: tmp_path / f"{c}.lib" for c in S.spec()["corners"]},
                    gds=tmp_path / "x.gds")
    config = BC.config_text(views, tmp_path / "c.sdc")
    assert "@" not in config
    assert f"ADDITIONAL_LIBS  = {views.libs[BC.flow_corner()['name']]}" in config
    cmd = BF.make_command(tmp_path / "config.mk", BF.flow_run(tmp_path))
    assert f"RCX_RULES={BC.rc_rules(BC.flow_corner()['name'])}" in cmd
    assert f"OR_SEED={S.spec()['block']['seed']}" in cmd
    assert f"NUM_CORES={len(os.sched_getaffinity(0))}" in cmd


def test_magic_must_not_take_cells_from_elsewhere(run, tmp_path):
    """A merged GDS whose kit fill cell definition is missing: Magic would have to find the cell
    somewhere else (the kit's layout folders), and the extraction must refuse that."""
    import gdstk

    from etchsizer.signoff import magic as M
    lib = gdstk.read_gds(str(run.result("6_final.gds")))
    fill = next(c for c in lib.cells if "fill" in c.name and any(
        r.cell is c for top in lib.top_level() for r in top.references))
    lib.remove(fill)
    gds = tmp_path / "missing_fill.gds"
    lib.write_gds(str(gds))
    with pytest.raises(M.MagicError, match="outside our file"):
        BS.extract(gds, run.design, [c.name for c in C.all_cells()], tmp_path / "extract")


CASES = Path(__file__).parent / "cases" / "block"


def test_verilog_to_spice_on_a_written_case(tmp_path):
    """Escaped names, bus bits, an open pin and an assign, as OpenROAD writes them."""
    net = BN.read_verilog(CASES / "tiny_powered.v")
    assert net.name == "tiny" and net.ports == ["a", "y", "VDD", "VSS"]
    insts = {i: (m, p) for i, m, p in net.instances}
    assert sorted(insts) == ["TAP_0", "load", "u1", "u[0]"]
    assert insts["u[0]"][1]["Y"] == "n[0]" and insts["u1"][1]["A"] == "n[0]"
    assert "X" not in insts["load"][1]
    assert net.aliases == [("y", "n[1]")]
    text = BN.schematic_spice(net, tmp_path / "tiny.spice").read_text()
    kit_ports = BN._spice_subckts(S.kit()["kit_spice"].read_text())
    load = next(ln.split() for ln in text.splitlines() if ln.startswith("Xload "))
    got = dict(zip(kit_ports["sky130_fd_sc_hd__clkbuf_1"], load[1:-1]))
    assert got["A"] == "y" and got["X"] == "load__X__open" and got["VNB"] == "VSS"
    assert ".subckt tiny a y VDD VSS" in text
    assert f".include {S.kit()['kit_spice']}" in text
