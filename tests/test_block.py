"""The demonstration block: an ORFS sky130hd run using every cell of ours, then sign-off of its
merged GDS (KLayout deck + Magic full DRC, Magic/netgen LVS), its timing at every spec corner,
and a read-back of what the flow used (SDC, limits, derates, Liberty, RC rules) against spec.yaml.

The flow runs once per module (`python -m etchsizer block`, about 2 minutes on 8 cores); the
read-back, STA and damaged-copy cases below reuse its outputs and must each fail their gate,
just past its limit, beside a case just inside that passes.
"""
import copy
import dataclasses
import json
import os
import re
import shutil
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


@pytest.fixture(scope="module")
def views(block_run, tmp_path_factory):
    """The views the run used: LEF and Liberty from VIEWS, the library GDS drawn again."""
    return BC.default_views(tmp_path_factory.mktemp("views"), VIEWS)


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


def _design_counts(design: str) -> dict:
    """Instances of each of our cells the block's Verilog states: both inverters in every stage; of
    every STAGE_KINDS stages, kind 0 a master lat_n and a slave lat_p, kind 2 a lock-up lat_n."""
    source = (BC.SOURCE / f"{design}.v").read_text()
    stages = int(re.search(r"STAGES\s*=\s*(\d+)", source).group(1))
    kinds = int(re.search(r"STAGE_KINDS\s*=\s*(\d+)", source).group(1))
    pairs = len([i for i in range(stages) if i % kinds == 0])
    lockups = len([i for i in range(stages) if i % kinds == 2])
    return {C.get("inv_1").name: stages, C.get("inv_4").name: stages,
            C.get("lat_n_1").name: pairs + lockups, C.get("lat_p_1").name: pairs}


def test_every_cell_of_ours_in_final_netlist(run, block_run):
    """Instances counted here in 6_final.v (a line `master name (`), beside the summary's counts."""
    text = run.result("6_final.v").read_text()
    counted = {c.name: len(re.findall(rf"^\s*{re.escape(c.name)}\s+\S+\s*\(", text, re.M)) for c in C.all_cells()}
    assert counted == _design_counts(run.design), counted
    assert all(n > 0 for n in counted.values()) and sorted(counted) == sorted(c.name for c in C.all_cells())
    assert block_run[1]["cells_used"] == counted
    assert BN.our_cells_used(run.result("6_final.v")) == counted


def test_our_cells_in_merged_gds_are_as_drawn(block_run):
    assert block_run[1]["cells_changed"] == {c.name: 0 for c in C.all_cells()}


def test_router_reached_every_latch_pin_in_both_row_orientations(run):
    """Pin access of the latches, whose D and enable pins cover no li1 routing-grid point: the
    detailed router found an access point for every pin and ended with no violation, and the
    latches sit in rows of both orientations (N and flipped FS). That each pin is connected is
    the block's LVS; that the routing is clean, its DRC."""
    log = (run.logs / "5_2_route.log").read_text()
    assert re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", log) == ["0"]
    assert re.findall(r"Number of violations = (\d+)", log)[-1] == "0"
    placed = re.findall(r"^\s*- \S+ (\S+) \+ (?:PLACED|FIXED) \( \d+ \d+ \) (\S+) ;",
                        run.result("6_final.def").read_text(), re.M)
    for cell in C.all_cells():
        if cell.sequential:
            assert {o for m, o in placed if m == cell.name} == {"N", "FS"}, cell.name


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


# ------------------------------------------------------------------ each term of the block verdict alone
# (These come early in the module and need no tool run beyond the flow's own sign-off: a copy of the
# product with one term blinded fails here first.)
def _signoff_from_summary(summary: dict) -> BS.SignoffResult:
    """The block CLI's sign-off result, rebuilt from its summary.json: every term as it ran."""
    checks = [drc.DrcResult(tool, S.spec()["block"]["design"], "block", r["count"], r["reasons"], r["seconds"],
                            Path(r["report"])) for tool, r in summary["drc"].items()]
    lv = summary["lvs"]
    lvs_result = BS.BlockLvs(lv["ok"], lv["problems"], [], Path(lv["layout"]), Path(lv["schematic"]),
                             lv["seconds_extract"], lv["seconds_netgen"])
    timing = [_timing(c, t, Path(t["log"])) for c, t in summary["timing"].items()]
    return BS.SignoffResult(summary["cells_used"], summary["cells_changed"], checks, lvs_result, timing,
                            summary["drift"], summary["seconds"])


@pytest.fixture(scope="module")
def passing_signoff(run, block_run):
    """The block's own sign-off, every term of which passes (the CLI's verdict, rebuilt)."""
    result = _signoff_from_summary(block_run[1])
    assert result.passed is True and block_run[1]["passed"] is True, BS.summary(run, result, 0.0)
    assert [r.tool for r in result.drc] == ["klayout", "magic"]
    return result


@pytest.mark.parametrize("tool", ["klayout", "magic"])
def test_verdict_fails_on_a_drc_count_of_one(run, passing_signoff, tool):
    """One tool's DRC count of one, the other tool and every other term clean: the block verdict
    fails and its summary says which tool."""
    i = [r.tool for r in passing_signoff.drc].index(tool)
    one = dataclasses.replace(passing_signoff.drc[i], count=1, reasons={"planted error": 1})
    bad = dataclasses.replace(passing_signoff, drc=[one if j == i else r for j, r in enumerate(passing_signoff.drc)])
    assert bad.passed is False
    text = BS.summary(run, bad, 0.0)
    assert text.startswith(f"block {run.design}: FAIL") and re.search(rf"^DRC {tool}\s+1 error", text, re.M), text


@pytest.mark.parametrize("tool", ["klayout", "magic"])
def test_verdict_fails_on_one_tools_real_drc_error(passing_signoff, li1_bar_drc, tool):
    """The same with that tool's real result on the merged GDS with an li1 bar a grid step too
    narrow, beside the other tool's result on the bar at the rule."""
    inside, past = li1_bar_drc
    i = [r.tool for r in inside].index(tool)
    assert [r.tool for r in past] == [r.tool for r in inside] and past[i].count > 0
    bad = dataclasses.replace(passing_signoff, drc=[past[i] if j == i else r for j, r in enumerate(inside)])
    assert bad.passed is False
    assert dataclasses.replace(passing_signoff, drc=inside).passed is True


def test_verdict_fails_on_drift_alone(run, passing_signoff):
    """One read-back mismatch with every other term passing fails the verdict and is printed."""
    bad = dataclasses.replace(passing_signoff, drift=["SDC: clock period 5.4, spec 5.0"])
    assert bad.passed is False
    assert "spec read-back: DRIFT: SDC: clock period 5.4" in BS.summary(run, bad, 0.0)


@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_verdict_fails_on_one_cell_left_out_of_the_block(passing_signoff, func):
    name = C.get(func).name
    bad = dataclasses.replace(passing_signoff, cells_used={**passing_signoff.cells_used, name: 0})
    assert bad.passed is False


def _one_edge_moved(name: str, layer: str):
    """An edit of the merged GDS: in our cell `name`, the first shape on `layer` one grid step wider."""
    import klayout.db as kdb

    def edit(ly, top):
        grid = round(S.spec()["grid"] / ly.dbu)
        cell = ly.cell(name)
        shapes = cell.shapes(ly.layer(*S.layer(layer)))
        box = next(shapes.each()).bbox()
        shapes.insert(kdb.Box(box.right, box.bottom, box.right + grid, box.top))
    return edit


@pytest.mark.parametrize("func", sorted(C.CATALOGUE))
def test_as_drawn_catches_one_of_our_cells_changed(run, views, passing_signoff, func, tmp_path):
    """The merged GDS with one shape of one of our cells a grid step wider: the as-drawn XOR counts
    that one layer of that cell alone, and the verdict fails on it while every other term passes."""
    name = C.get(func).name
    ours = [c.name for c in C.all_cells()]
    gds = _damaged_gds(run.result("6_final.gds"), tmp_path / "changed.gds", _one_edge_moved(name, "li1"))
    changed = BS.cells_as_drawn(gds, views.gds, ours)
    assert changed == {c: (1 if c == name else 0) for c in ours}, changed
    assert BS.cells_as_drawn(run.result("6_final.gds"), views.gds, ours) == {c: 0 for c in ours}
    bad = dataclasses.replace(passing_signoff, cells_changed=changed)
    assert bad.passed is False
    assert "as drawn: {" in BS.summary(run, bad, 0.0).splitlines()[1]


def _final_v_with_one_net_changed(run, folder: Path) -> Path:
    """A copy of the flow's final Verilog with one pin of one of our inverters on another net."""
    text = run.result("6_final.v").read_text()
    cell = C.get("inv_1")
    inst = re.search(rf"^\s*{cell.name}\s+\S+\s*\((.*?)\);", text, re.M | re.S)
    pin = cell.inputs[0]
    conn = re.search(rf"\.{pin}\(([^)]*)\)", inst.group(1))
    changed = inst.group(0).replace(conn.group(0), f".{pin}(es_planted_net)", 1)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "6_final.v"
    path.write_text(text.replace(inst.group(0), changed, 1))
    return path


@pytest.fixture(scope="module")
def lvs_dropped_cell(run, tmp_path_factory):
    """The block LVS function on the merged GDS with one lat_p_1 instance removed, the flow's
    netlists as they are."""
    folder = tmp_path_factory.mktemp("block_lvs_dropped")
    name = C.get("lat_p_1").name

    def drop_one(ly, top):
        next(i for i in top.each_inst() if i.cell.name == name).delete()
    gds = _damaged_gds(run.result("6_final.gds"), folder / "dropped.gds", drop_one)
    return BS.lvs(gds, run.result("6_final.odb"), run.result("6_final.v"), run.design,
                  [c.name for c in C.all_cells()], folder / "lvs")


@pytest.fixture(scope="module")
def lvs_changed_net(run, tmp_path_factory):
    """The block LVS function on the merged GDS as it is, against a final Verilog with one net changed."""
    folder = tmp_path_factory.mktemp("block_lvs_renetted")
    final_v = _final_v_with_one_net_changed(run, folder / "final_v")
    return BS.lvs(run.result("6_final.gds"), run.result("6_final.odb"), final_v, run.design,
                  [c.name for c in C.all_cells()], folder / "lvs")


def test_block_lvs_fails_on_netgen_alone(lvs_dropped_cell):
    """A cell missing from the layout: netgen's verdict fails, the netlist comparison has nothing to
    say, and the block LVS fails on netgen's problems."""
    dropped = lvs_dropped_cell
    assert [v.ok for v in dropped.verdicts] == [False]
    assert not any(p.startswith(("final instance", "LVS netlist")) for p in dropped.problems)
    assert dropped.ok is False and dropped.problems


def test_block_lvs_fails_on_the_netlist_comparison_alone(lvs_changed_net):
    """The flow's final Verilog differs from the database's netlist by one net: netgen matches the
    layout, the comparison with the final Verilog fails the block LVS."""
    renetted = lvs_changed_net
    assert [v.ok for v in renetted.verdicts] == [True]
    assert renetted.ok is False
    assert any(p.startswith("final instance") for p in renetted.problems), renetted.problems


def test_verdict_fails_on_block_lvs_alone(run, passing_signoff, lvs_dropped_cell, lvs_changed_net):
    for damaged in (lvs_dropped_cell, lvs_changed_net):
        bad = dataclasses.replace(passing_signoff, lvs=damaged)
        assert bad.passed is False
        assert "LVS FAIL" in BS.summary(run, bad, 0.0)


def test_timing_met_at_spec_period_every_corner(block_run):
    timing = block_run[1]["timing"]
    assert sorted(timing) == sorted(S.spec()["corners"])
    for corner, t in timing.items():
        print(f"{corner}: worst setup slack {t['setup_ws']:.3f} ns, worst hold slack {t['hold_ws']:.3f} ns")
        assert t["setup_ws"] >= 0 and t["hold_ws"] >= 0, (corner, t)
        assert t["limit_violations"] == {k: 0 for k in BS.LIMIT_CHECKS}, (corner, t)
        assert all(slack >= 0 for slack, _ in t["limit_worst"].values()), (corner, t)
        assert t["met"] is True


def test_latch_checks_met_every_corner(run, block_run):
    """Every latch checked at every corner: setup and hold slack >= 0, pulse widths kept, and the time
    borrowed within the spec: the input stage's master borrows (din arrives after the falling edge),
    the most of any latch, and no more than max_time_borrow."""
    limit = S.spec()["block"]["sdc"]["max_time_borrow"]
    sequential = {c.name for c in C.all_cells() if c.sequential}
    latches = sum(n for name, n in _design_counts(run.design).items() if name in sequential)
    for corner, t in block_run[1]["timing"].items():
        lt = t["latches"]
        print(f"{corner}: {lt}")
        assert lt["count"] == latches
        assert lt["setup_ws"] >= 0 and lt["hold_ws"] >= 0 and lt["pulse_ws"] >= 0 and lt["latch_pulse_ws"] >= 0
        assert 0 < lt["borrow"] <= limit and lt["borrow_limit"] == limit
        assert lt["borrow_at"] == "stage[0].pair.u_master/D", (corner, lt)
        assert lt["setup_margin"] <= lt["margin"]


def test_latch_figures_read_back_from_the_reports(block_run):
    """The latch figures of the summary, read here from each corner's report files: the borrowed time
    and slack of every latch path, the latches' hold rows, the pulse width rows of their enables."""
    for corner, t in block_run[1]["timing"].items():
        folder, lt = Path(t["log"]).parent, t["latches"]
        log = Path(t["log"]).read_text()
        d_pins = re.findall(r"^ES> latch_d (\S+)$", log, re.M)
        enables = re.findall(r"^ES> latch_enable (\S+)$", log, re.M)
        paths = (folder / BS.REPORTS["latch_setup"]).read_text().split("Startpoint:")[1:]
        assert len(paths) == len(d_pins) == lt["count"]
        borrowed = [float(re.search(r"actual time borrow\s+(\S+)", p).group(1)) for p in paths]
        slacks = [float(re.search(r"(\S+)\s+slack \(", p).group(1)) for p in paths]
        assert max(borrowed) == pytest.approx(lt["borrow"], abs=1e-6)
        assert min(slacks) == pytest.approx(lt["setup_ws"], abs=1e-6)
        holds = [float(m.group(1)) for ln in (folder / BS.REPORTS["hold_ends"]).read_text().splitlines()
                 if ln.split()[:1] and ln.split()[0] in d_pins for m in [re.search(r"(\S+) \((?:MET|VIOLATED)\)$", ln)]]
        assert len(holds) == len(d_pins) and min(holds) == pytest.approx(lt["hold_ws"], abs=1e-6)
        pulses = [(ln.split()[0], float(ln.split()[-2])) for ln in (folder / BS.REPORTS["pulse"]).read_text().splitlines()
                  if re.search(r"\((?:high|low)\).*\((?:MET|VIOLATED)\)$", ln)]
        assert {pin for pin, _ in pulses} >= set(enables)
        assert min(x for pin, x in pulses if pin in enables) == pytest.approx(lt["latch_pulse_ws"], abs=1e-6)
        assert min(x for _, x in pulses) == pytest.approx(lt["pulse_ws"], abs=1e-6)


def test_progress_line_per_stage_and_signoff_step(block_run):
    """stderr: one line per ORFS stage, in flow order, then per sign-off step, each with its time
    and the elapsed time, which only grows; stdout holds the summary alone."""
    proc = block_run[0]
    lines = [ln for ln in proc.stderr.splitlines() if ln.startswith("block: ")]
    steps = [re.match(r"block: (.+) ([\d.]+) s \(elapsed ([\d.]+) s\)$", ln) for ln in lines]
    assert all(steps), lines
    names = [m.group(1) for m in steps]
    orfs = [n for n in names if n.startswith("ORFS ")]
    assert orfs == [f"ORFS {s}" for s in ("synth", "floorplan", "place", "cts", "route", "finish")], names
    for step in ("DRC", "LVS", *(f"STA {c} " for c in S.spec()["corners"])):
        assert any(n.startswith("sign-off: ") and step in n for n in names), (step, names)
    assert names.index("ORFS finish") < min(i for i, n in enumerate(names) if n.startswith("sign-off"))
    elapsed = [float(m.group(3)) for m in steps]
    assert elapsed == sorted(elapsed)
    assert proc.stdout.startswith(f"block {S.spec()['block']['design']}: ")
    assert not [ln for ln in proc.stdout.splitlines() if re.match(r"block: .* \(elapsed ", ln)]


# ------------------------------------------------------------------ what the flow used vs spec.yaml
# Expected values below are computed here from spec.yaml alone, never from the block package.
def _spec_rc_rules(corner: str) -> Path:
    raw = S.spec()["kits"][S.kit_name()]["rc_rules"]
    return S.kit()["root"] / raw.format(rc=S.spec()["corners"][corner]["rc"])


def _spec_kit_liberty(corner: str) -> Path:
    raw = S.spec()["kits"][S.kit_name()]
    return S.kit()["root"] / raw["kit_liberty_dir"] / f"{S.spec()['corners'][corner]['kit_liberty']}.lib"


def _spec_our_liberty(corner: str) -> Path:
    kit_lib = S.spec()["kits"][S.kit_name()]["kit_lib"]
    name = S.spec()["views"]["liberty"]["file"].format(
        lib=S.spec()["library"]["name"], corner=S.spec()["corners"][corner]["kit_liberty"][len(kit_lib) + 2:])
    return (VIEWS / name).resolve()


def _tol() -> float:
    return S.spec()["block"]["readback_tolerance"]


def test_final_sdc_matches_spec(run):
    """6_final.sdc read here, number by number, against spec.yaml at the spec's tolerance."""
    b = S.spec()["block"]
    text = run.result("6_final.sdc").read_text()
    want = {r"create_clock .*-period (\S+)": b["sdc"]["clock_period"],
            r"set_input_delay (\S+)": b["sdc"]["input_delay"],
            r"set_output_delay (\S+)": b["sdc"]["output_delay"],
            rf"set_max_time_borrow (\S+) \[get_clocks \{{{b['sdc']['clock_port']}\}}\]$": b["sdc"]["max_time_borrow"],
            **{rf"set_{k} (\S+) \[current_design\]": v for k, v in b["limits"].items()}}
    for pattern, value in want.items():
        got = re.findall(rf"^{pattern}", text, re.M)
        assert len(got) == 1 and abs(float(got[0]) - value) <= _tol(), (pattern, got, value)
    assert b["derates"] == "none" and "set_timing_derate" not in text
    port = b["sdc"]["clock_port"]
    assert re.search(rf"^create_clock -name {port} .*\[get_ports \{{{port}\}}\]$", text, re.M)
    assert BR.sdc_drift(text) == []


def test_every_stage_sdc_matches_spec(run):
    """Each stage's SDC; ORFS's updated_clks.sdc is its own what-if period, not a constraint used."""
    sdcs = BR.stage_sdcs(run)
    assert len(sdcs) >= 5 and "updated_clks.sdc" not in [p.name for p in sdcs]
    for p in sdcs:
        assert BR.sdc_drift(p.read_text()) == [], p.name


def test_flow_used_spec_liberty_rc_and_no_derate(run, views):
    corner = S.spec()["block"]["flow_corner"]
    report = (run.logs / "6_report.log").read_text()
    assert re.findall(r"Reading extraction model file (\S+)", report) == [str(_spec_rc_rules(corner))]
    libs = re.findall(r"^read_liberty (\S+)", report, re.M)
    assert sorted(Path(p).name for p in libs) == sorted([_spec_kit_liberty(corner).name, _spec_our_liberty(corner).name])
    assert str(_spec_our_liberty(corner)) in libs
    assert BR.flow_drift(run, views) == []


def test_signoff_sta_used_each_corner_pairing(block_run):
    """Every spec corner (tt, ss, ff, ss_cold) timed with what its STA log says it read: the RC rules
    of the corner's `rc`, the corner's kit Liberty and ours, the spec period; hold reported at each."""
    timing = block_run[1]["timing"]
    assert sorted(timing) == sorted(S.spec()["corners"]) and len(timing) == 4
    read_rc = set()
    for corner, t in timing.items():
        log = Path(t["log"]).read_text()
        rules = re.findall(r"Reading extraction model file (\S+)", log)
        assert rules == [str(_spec_rc_rules(corner))], (corner, rules)
        read_rc.add(rules[0])
        libs = re.findall(r"^ES> lib (\S+)", log, re.M)
        assert sorted(libs) == sorted([str(_spec_kit_liberty(corner)), str(_spec_our_liberty(corner))]), (corner, libs)
        period = re.findall(r"^ES> period (\S+)", log, re.M)
        assert len(period) == 1 and abs(float(period[0]) - S.spec()["block"]["sdc"]["clock_period"]) <= _tol()
        assert "Path Type: min" in log and "Path Type: max" in log, corner     # hold and setup reported
        held = re.findall(r"^ES> sdc (\S+)", log, re.M)
        assert BR.sdc_drift(Path(held[0]).read_text()) == [], corner
    assert read_rc == {str(_spec_rc_rules(c)) for c in S.spec()["corners"]}
    assert block_run[1]["drift"] == []


# ------------------------------------------------------------------ the read-back gate itself
def _block_spec(**override) -> dict:
    """spec.yaml `block` with some values replaced (the drift cases: each a value the flow could be handed in place of the spec's)."""
    b = copy.deepcopy(S.spec()["block"])
    for key, value in override.items():
        section = b["sdc"] if key in b["sdc"] else b["limits"] if key in b["limits"] else b
        section[key] = value
    return b


def _spec_sdc(block: dict | None = None, **override) -> str:
    """An SDC as OpenSTA's write_sdc prints it (4 decimals), from the spec's values."""
    b = block or S.spec()["block"]
    v = {"period": b["sdc"]["clock_period"], "port": b["sdc"]["clock_port"],
         "input": b["sdc"]["input_delay"], "output": b["sdc"]["output_delay"],
         "borrow": b["sdc"]["max_time_borrow"], **b["limits"],
         **({} if b["derates"] == "none" else b["derates"])}
    v.update(override)
    f = lambda x: x if isinstance(x, str) else f"{x:.4f}"
    lines = [f"current_design {b['design']}",
             f"create_clock -name {v['port']} -period {f(v['period'])} [get_ports {{{v['port']}}}]",
             f"set_propagated_clock [get_clocks {{{v['port']}}}]",
             f"set_input_delay {f(v['input'])} -clock [get_clocks {{{v['port']}}}] -add_delay [get_ports {{din}}]",
             f"set_output_delay {f(v['output'])} -clock [get_clocks {{{v['port']}}}] -add_delay [get_ports {{dout}}]"]
    lines += [f"set_timing_derate -{k} {f(v[k])}" for k in ("early", "late") if v.get(k) is not None]
    if v["borrow"] is not None:
        lines.append(f"set_max_time_borrow {f(v['borrow'])} [get_clocks {{{v['port']}}}]")
    for lim in ("max_transition", "max_capacitance", "max_fanout"):
        if v[lim] is not None:
            lines.append(f"set_{lim} {f(v[lim])} [current_design]")
    return "\n".join(lines + v.get("extra", [])) + "\n"


# a spec with derates (a test input): the derate numbers get the same gate as every other
DERATED = {"early": 0.95, "late": 1.05}
NUMBERS = {"period": "clock_period", "input": "input_delay", "output": "output_delay",
           "borrow": "max_time_borrow", "max_transition": "max_transition", "max_capacitance": "max_capacitance",
           "max_fanout": "max_fanout", "early": "early", "late": "late"}


def test_sdc_gate_passes_spec_values():
    assert BR.sdc_drift(_spec_sdc()) == []
    period = S.spec()["block"]["sdc"]["clock_period"]
    assert BR.sdc_drift(_spec_sdc(period=f"{period:.6f}")) == []      # more digits, same value
    assert BR.sdc_drift(_spec_sdc(period=f"{period:g}")) == []         # fewer digits, same value
    derated = _block_spec(derates=DERATED)
    assert BR.sdc_drift(_spec_sdc(derated), derated) == []


def test_sdc_gate_catches_a_wrong_period_and_a_zero_limit():
    """Drift cases: `-period 5` for a spec of 5.4 and `set_max_capacitance 0` for 0.2."""
    spec_54 = _block_spec(clock_period=5.4)
    assert any("clock period" in p for p in BR.sdc_drift(_spec_sdc(spec_54, period="5"), spec_54))
    spec_02 = _block_spec(max_capacitance=0.2)
    assert any("max_capacitance" in p for p in BR.sdc_drift(_spec_sdc(spec_02, max_capacitance="0"), spec_02))


@pytest.mark.parametrize("key", list(NUMBERS))
@pytest.mark.parametrize("sign", [+1, -1])
def test_sdc_gate_tolerance_each_side(key, sign):
    """Each number: 0.1 % past the spec's tolerance fails, 0.1 % inside passes, on each side;
    printed with more digits than write_sdc uses, so the text does not set the tolerance."""
    b = _block_spec(derates=DERATED)
    spec_value = {**b["sdc"], **b["limits"], **b["derates"]}[NUMBERS[key]]
    probe = b["gate_probe"]
    past = spec_value + sign * _tol() * (1 + probe)
    inside = spec_value + sign * _tol() * (1 - probe)
    assert BR.sdc_drift(_spec_sdc(b, **{key: f"{past:.10f}"}), b), (key, past)
    assert BR.sdc_drift(_spec_sdc(b, **{key: f"{inside:.10f}"}), b) == [], (key, inside)


@pytest.mark.parametrize("missing", ["max_transition", "max_capacitance", "max_fanout", "max_time_borrow"])
def test_sdc_gate_fails_missing_limit(missing):
    key = "borrow" if missing == "max_time_borrow" else missing
    assert any(missing in p for p in BR.sdc_drift(_spec_sdc(**{key: None})))


def test_sdc_gate_time_borrow_on_the_clock_once():
    """The limit is the spec's on the clock (every latch it clocks): a second line, a limit on one
    latch or on another clock, or a value with no object is another constraint."""
    b = S.spec()["block"]
    value, port = b["sdc"]["max_time_borrow"], b["sdc"]["clock_port"]
    assert BR.sdc_drift(_spec_sdc().replace(f"[get_clocks {{{port}}}]\n", f"[get_clocks {port}]\n")) == []
    for line in (f"set_max_time_borrow {value:.4f} [get_cells {{stage[0].pair.u_master}}]",
                 f"set_max_time_borrow {value:.4f} [get_clocks {{{port}2}}]",
                 f"set_max_time_borrow {value:.4f}"):
        assert any("max_time_borrow" in p for p in BR.sdc_drift(_spec_sdc(borrow=None, extra=[line]))), line
    assert any("max_time_borrow" in p for p in BR.sdc_drift(_spec_sdc(extra=[
        f"set_max_time_borrow {value:.4f} [get_cells {{stage[0].pair.u_master}}]"])))

def test_sdc_gate_fails_derate_and_clock_port():
    assert any("derates" in p for p in BR.sdc_drift(_spec_sdc(extra=["set_timing_derate -late 1.0500"])))
    assert any("clock port" in p for p in BR.sdc_drift(_spec_sdc(port="clk2")))
    derated = _block_spec(derates=DERATED)
    assert any("derates" in p for p in BR.sdc_drift(_spec_sdc(derated, late=None), derated))     # one missing
    assert any("derates" in p for p in BR.sdc_drift(_spec_sdc(), derated))                      # none at all
    typed = _spec_sdc(derated, late=None, extra=[f"set_timing_derate -cell_delay -late {DERATED['late']:.4f}"])
    assert BR.sdc_drift(typed, derated)          # a derate on cell delays only is not the spec's


@pytest.mark.parametrize("extra", [
    "set_clock_uncertainty -hold 0.1000 [get_clocks {clk}]",
    "set_load 0.0100 [get_ports {dout}]",
    "set_input_delay -min 0.1000 -clock [get_clocks {clk}] -add_delay [get_ports {din}]",
    "set_max_transition 0.0500 [get_ports {dout}]",
    "set_false_path -from [get_ports {din}]",
])
def test_sdc_gate_fails_constraint_spec_does_not_hold(extra):
    assert BR.sdc_drift(_spec_sdc(extra=[extra]))


# ------------------------------------------------------------------ flow_drift / sta_drift must fail
def _fake_run(run, tmp: Path):
    """A copy of the flow run's logs and stage SDCs, to be edited."""
    fake = BF.FlowRun(work=tmp / "flow", design=run.design, platform=run.platform)
    shutil.copytree(run.logs, fake.logs)
    fake.results.mkdir(parents=True)
    for p in BR.stage_sdcs(run):
        shutil.copy(p, fake.results / p.name)
    return fake


def _other_corner(key: str, corner: str) -> str:
    """A spec corner whose `key` (rc or kit_liberty) differs from `corner`'s."""
    corners = S.spec()["corners"]
    return next(c for c in corners if corners[c][key] != corners[corner][key])


def _sub(path: Path, old: str, new: str, regex: bool = False) -> None:
    """Replace text in a copied file; the text must be there."""
    text = path.read_text()
    text, n = re.subn(old if regex else re.escape(old), new.replace("\\", "\\\\"), text, flags=re.M)
    assert n >= 1, (path, old)
    path.write_text(text)


def test_flow_drift_fails_each_case(run, views, tmp_path):
    corner = S.spec()["block"]["flow_corner"]
    period = S.spec()["block"]["sdc"]["clock_period"]
    cases = [
        ("RC rules", lambda f: _sub(f.logs / "6_report.log", str(_spec_rc_rules(corner)),
                                    str(_spec_rc_rules(_other_corner("rc", corner))))),
        ("Liberty", lambda f: _sub(f.logs / "6_report.log", _spec_kit_liberty(corner).name,
                                   _spec_kit_liberty(_other_corner("kit_liberty", corner)).name)),
        ("Liberty", lambda f: _sub(f.logs / "6_report.log", str(_spec_our_liberty(corner)),
                                   str(_spec_our_liberty(_other_corner("kit_liberty", corner))))),
        ("3_place.sdc: clock period", lambda f: _sub(f.results / "3_place.sdc", r"-period \S+",
                                                     f"-period {period + 2 * _tol():.4f}", regex=True)),
        ("derates", lambda f: (f.logs / "4_1_cts.log").write_text(
            (f.logs / "4_1_cts.log").read_text() + "set_timing_derate -late 1.05\n")),
    ]
    assert BR.flow_drift(_fake_run(run, tmp_path / "same"), views) == []
    for i, (what, edit) in enumerate(cases):
        fake = _fake_run(run, tmp_path / str(i))
        edit(fake)
        problems = BR.flow_drift(fake, views)
        assert any(p.startswith(what) for p in problems), (what, problems)


def _timing(corner: str, t: dict, log: Path) -> BS.CornerTiming:
    return BS.CornerTiming(corner, [Path(p) for p in t["liberty"]], Path(t["rc_rules"]), t["setup_ws"],
                           t["hold_ws"], t["limit_violations"], t["limit_worst"], t["seconds"], log,
                           BS.LatchTiming(**t["latches"]))


def test_sta_drift_fails_each_case(block_run, views, tmp_path):
    """Each corner's STA log copied and edited: other RC rules, another kit Liberty, another of
    ours, another period, a derate or a limit in the SDC the timer held: each must be reported."""
    period = S.spec()["block"]["sdc"]["clock_period"]
    timing = block_run[1]["timing"]
    for corner, t in timing.items():
        cases = [
            ("RC rules", lambda log, sdc: _sub(log, str(_spec_rc_rules(corner)),
                                               str(_spec_rc_rules(_other_corner("rc", corner))))),
            ("Liberty", lambda log, sdc: _sub(log, str(_spec_kit_liberty(corner)),
                                              str(_spec_kit_liberty(_other_corner("kit_liberty", corner))))),
            ("Liberty", lambda log, sdc: _sub(log, str(_spec_our_liberty(corner)),
                                              str(_spec_our_liberty(_other_corner("kit_liberty", corner))))),
            ("clock period", lambda log, sdc: _sub(log, r"^ES> period \S+", f"ES> period {period + 2 * _tol()}",
                                                   regex=True)),
            ("derates", lambda log, sdc: sdc.write_text(sdc.read_text() + "set_timing_derate -late 1.0500\n")),
            ("max_capacitance", lambda log, sdc: _sub(sdc, r"^set_max_capacitance \S+", "set_max_capacitance 0",
                                                      regex=True)),
            ("max_time_borrow", lambda log, sdc: _sub(sdc, r"^set_max_time_borrow \S+", "set_max_time_borrow 2.5",
                                                      regex=True)),
            ("max_time_borrow", lambda log, sdc: _sub(sdc, r"^set_max_time_borrow .*$", "", regex=True)),
        ]
        real = _timing(corner, t, Path(t["log"]))
        assert BR.sta_drift([real], views) == [], corner
        held = Path(re.findall(r"^ES> sdc (\S+)", Path(t["log"]).read_text(), re.M)[0])
        for i, (what, edit) in enumerate(cases):
            folder = tmp_path / corner / str(i)
            folder.mkdir(parents=True)
            sdc = folder / "held.sdc"
            shutil.copy(held, sdc)
            log = folder / "sta.log"
            log.write_text(Path(t["log"]).read_text().replace(f"ES> sdc {held}", f"ES> sdc {sdc}"))
            edit(log, sdc)
            problems = BR.sta_drift([_timing(corner, t, log)], views)
            assert any(p.startswith(f"STA {corner}: {what}") for p in problems), (corner, what, problems)


# ------------------------------------------------------------------ the STA gate on the routed block
def _sdc_copy(run, folder: Path, subs: dict | None = None, extra: str = "") -> Path:
    """The flow's final SDC with commands replaced ({command: new value}) and lines added."""
    text = run.result("6_final.sdc").read_text().rstrip("\n") + "\n"
    for cmd, value in (subs or {}).items():
        pattern = r"^(create_clock .*-period )\S+" if cmd == "period" else rf"^(set_{cmd} )\S+"
        text, n = re.subn(pattern, rf"\g<1>{value:.9g}", text, flags=re.M)
        assert n == 1, cmd
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "constraint.sdc"
    path.write_text(text + extra)
    return path


def _probe() -> float:
    return S.spec()["block"]["gate_probe"]


def _enables(timing: dict) -> list:
    """The latch enable pins OpenSTA found, as the corner's STA log lists them."""
    return re.findall(r"^ES> latch_enable (\S+)$", Path(timing["log"]).read_text(), re.M)


def _pins(pins: list) -> str:
    return "[get_pins {" + " ".join(pins) + "}]"


def _narrowest_latch_pulse(timing: dict) -> tuple:
    """(pin, 'high' or 'low', actual width) of the narrowest latch enable pulse, read here from the
    corner's min pulse width report."""
    text = (Path(timing["log"]).parent / BS.REPORTS["pulse"]).read_text()
    rows = re.findall(r"^(\S+) \((high|low)\)\s+(\S+)\s+(\S+)\s+\S+ \(\w+\)$", text, re.M)
    latch = [(pin, sense, float(actual)) for pin, sense, _, actual in rows if pin in _enables(timing)]
    assert latch, text[:500]
    return min(latch, key=lambda r: r[2])


def _probe_sdc(kind: str, timing: dict, side: int) -> tuple:
    """(SDC lines to add, spec SDC lines to drop) that move one check of a corner just past its limit
    (side +1) or just inside it (side -1), from the corner's figures in the run's summary:
      setup        a setup uncertainty on the clock of its setup margin (every setup check: a latch's slack
                   plus what it may still borrow)
      hold         a hold uncertainty on the clock of its worst hold slack
      latch_setup  a setup uncertainty on the latch enables only, of the latches' margin
      latch_hold   a hold uncertainty on the latch enables only, of the latches' worst hold slack
      borrow       no max_time_borrow in the SDC (the latches may borrow what the pulse width leaves), and a
                   setup uncertainty on the latch enables that makes the most borrowed time the spec's limit
      pulse        a min pulse width on the narrowest latch enable pulse, of that pulse's width"""
    lt, p = timing["latches"], 1 + side * _probe()
    clock = "[get_clocks {" + S.spec()["block"]["sdc"]["clock_port"] + "}]"
    enables = _pins(_enables(timing))
    if kind == "setup":
        return f"set_clock_uncertainty -setup {lt['setup_margin'] * p:.9g} {clock}", None
    if kind == "hold":
        return f"set_clock_uncertainty -hold {timing['hold_ws'] * p:.9g} {clock}", None
    if kind == "latch_setup":
        return f"set_clock_uncertainty -setup {lt['margin'] * p:.9g} {enables}", None
    if kind == "latch_hold":
        return f"set_clock_uncertainty -hold {lt['hold_ws'] * p:.9g} {enables}", None
    if kind == "borrow":
        assert lt["borrow"] > 0 and lt["setup_ws"] >= 0          # a latch borrows, within its limit
        return f"set_clock_uncertainty -setup {lt['borrow_limit'] * p - lt['borrow']:.9g} {enables}", "set_max_time_borrow"
    pin, sense, width = _narrowest_latch_pulse(timing)
    return f"set_min_pulse_width -{sense} {width * p:.9g} {_pins([pin])}", None


PROBES = ("setup", "hold", "latch_setup", "latch_hold", "borrow", "pulse")


@pytest.fixture(scope="module")
def probe(run, views, block_run, tmp_path_factory):
    """probe(kind, corner, side) -> the corner's STA on a copy of the final SDC moved by _probe_sdc
    (each run once per module: the gate tests and the one-corner cases share them)."""
    folder, done = tmp_path_factory.mktemp("probe"), {}

    def get(kind, corner, side):
        if (kind, corner, side) not in done:
            where = folder / f"{kind}_{corner}_{'past' if side > 0 else 'in'}"
            line, drop = _probe_sdc(kind, block_run[1]["timing"][corner], side)
            sdc = _sdc_copy(run, where, extra=line + "\n")
            if drop:
                text, n = re.subn(rf"^{drop} .*\n", "", sdc.read_text(), flags=re.M)
                assert n == 1, drop
                sdc.write_text(text)
            done[(kind, corner, side)] = BS.sta(run, views, corner, where, sdc)
        return done[(kind, corner, side)]
    return get


def _past_figure(kind: str, t: BS.CornerTiming) -> bool:
    """True if the figure the probe moved is past its limit."""
    lt = t.latches
    return {"setup": t.setup_ws < 0, "hold": t.hold_ws < 0, "latch_setup": lt.setup_ws < 0,
            "latch_hold": lt.hold_ws < 0, "borrow": lt.borrow > lt.borrow_limit,
            "pulse": lt.latch_pulse_ws < 0}[kind]


@pytest.mark.parametrize("kind", PROBES)
@pytest.mark.parametrize("corner", list(S.spec()["corners"]))
def test_sta_gate_just_inside_and_past(probe, corner, kind):
    """Each STA check of each corner, moved 0.1 % past its limit, fails the corner (and that figure
    is past its limit); 0.1 % inside it, the corner is met."""
    past, inside = probe(kind, corner, +1), probe(kind, corner, -1)
    print(f"{corner} {kind}: past {past.latches}, inside {inside.latches}")
    assert _past_figure(kind, past) and past.met is False, (kind, corner, past)
    assert not _past_figure(kind, inside) and inside.met is True, (kind, corner, inside)


def test_sta_gate_borrow_fails_on_its_own(probe):
    """Past the spec's time-borrow limit, with no max_time_borrow in the SDC, every latch path still
    meets setup (OpenSTA lets it borrow what the pulse width leaves): the borrow check alone fails it."""
    for corner in S.spec()["corners"]:
        past = probe("borrow", corner, +1)
        assert past.latches.setup_ws >= 0 and past.setup_ws >= 0 and past.latches.borrow > past.latches.borrow_limit


@pytest.mark.parametrize("kind", PROBES)
def test_signoff_fails_when_one_corner_alone_fails(run, probe, unmet_signoff, kind):
    """Every corner just inside a check but one just past it: the sign-off fails, and the summary
    names that corner alone; with that corner just inside too, the same parts pass."""
    corners = list(S.spec()["corners"])
    inside = [probe(kind, c, -1) for c in corners]
    base = dataclasses.replace(unmet_signoff[0], drift=[])
    assert dataclasses.replace(base, timing=inside).passed is True
    for i, corner in enumerate(corners):
        timing = inside[:i] + [probe(kind, corner, +1)] + inside[i + 1:]
        bad = dataclasses.replace(base, timing=timing)
        assert bad.passed is False, (kind, corner)
        text = BS.summary(run, bad, 0.0)
        assert [c for c in corners if f"STA {c} FAIL" in text] == [corner], (kind, corner, text)


SDC_LIMIT = {"max_slew": "max_transition", "max_capacitance": "max_capacitance", "max_fanout": "max_fanout"}


@pytest.fixture(scope="module")
def zero_limits(run, views, tmp_path_factory):
    """STA at the flow corner with every limit 0 (`set_max_capacitance 0`): each check's
    worst slack is then minus the largest figure (slew, capacitance, fanout) on the routed nets."""
    folder = tmp_path_factory.mktemp("zero_limits")
    sdc = _sdc_copy(run, folder, {lim: 0 for lim in SDC_LIMIT.values()})
    return BS.sta(run, views, S.spec()["block"]["flow_corner"], folder, sdc)


def test_sta_gate_fails_limits_at_zero(zero_limits):
    assert zero_limits.met is False
    assert all(n > 0 for n in zero_limits.limit_violations.values()), zero_limits.limit_violations


@pytest.mark.parametrize("check", BS.LIMIT_CHECKS)
def test_sta_gate_limit_just_inside_and_past(run, views, zero_limits, check, tmp_path):
    """Each limit 0.1 % under the largest figure on the routed nets fails; 0.1 % over it passes."""
    largest = -zero_limits.limit_worst[check][0]
    corner = zero_limits.corner
    past = BS.sta(run, views, corner, tmp_path / "past",
                  _sdc_copy(run, tmp_path / "past", {SDC_LIMIT[check]: largest * (1 - _probe())}))
    inside = BS.sta(run, views, corner, tmp_path / "in",
                    _sdc_copy(run, tmp_path / "in", {SDC_LIMIT[check]: largest * (1 + _probe())}))
    print(f"{check}: largest {largest:.6g}; past {past.limit_worst[check]}, inside {inside.limit_worst[check]}")
    assert past.met is False and past.limit_worst[check][0] < 0
    assert inside.met is True and inside.limit_violations[check] == 0


@pytest.fixture(scope="module")
def unmet_signoff(run, views, block_run, tmp_path_factory):
    """The whole sign-off with a copy of the final SDC whose setup uncertainty no corner meets."""
    folder = tmp_path_factory.mktemp("unmet")
    margin = max(t["latches"]["setup_margin"] for t in block_run[1]["timing"].values()) * (1 + _probe())
    clock = S.spec()["block"]["sdc"]["clock_port"]
    sdc = _sdc_copy(run, folder, extra=f"set_clock_uncertainty -setup {margin:.9g} [get_clocks {{{clock}}}]\n")
    result = BS.signoff(run, views, folder / "signoff", sdc=sdc)
    return result, folder


def test_signoff_fails_on_negative_slack(run, views, unmet_signoff):
    result, _ = unmet_signoff
    assert [t.met for t in result.timing] == [False] * len(S.spec()["corners"])
    assert all(t.setup_ws < 0 for t in result.timing)
    assert result.passed is False
    text = BS.summary(run, result, 0.0)
    assert text.startswith(f"block {run.design}: FAIL")
    assert all(f"STA {c} FAIL" in text for c in S.spec()["corners"]), text
    # the STA held a constraint the spec does not: drift too
    assert any("set_clock_uncertainty" in p for p in result.drift), result.drift
    # the timing alone fails the sign-off; the same parts with the spec SDC's timing pass
    assert dataclasses.replace(result, drift=[]).passed is False
    good = [BS.sta(run, views, c, unmet_signoff[1] / "good") for c in S.spec()["corners"]]
    assert dataclasses.replace(result, drift=[], timing=good).passed is True


def test_signoff_fails_on_limit_violation(run, unmet_signoff, zero_limits):
    result, _ = unmet_signoff
    bad = dataclasses.replace(result, drift=[], timing=[zero_limits])
    assert bad.passed is False
    text = BS.summary(run, bad, 0.0)
    assert text.startswith(f"block {run.design}: FAIL") and f"STA {zero_limits.corner} FAIL" in text


# ------------------------------------------------------------------ $FLOW_HOME
def test_block_reads_flow_home_only_through_env_dir(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(S.SetupError, match=r"\$FLOW_HOME is not set"):
        BF.make_command(tmp_path / "config.mk", BF.flow_run(tmp_path))
    sources = Path(BF.__file__).parent.glob("*.py")
    assert [p.name for p in sources if re.search(r"environ|getenv", p.read_text())] == []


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


@pytest.fixture(scope="module")
def li1_bar_drc(run, tmp_path_factory):
    """(inside, past): the block DRC of the merged GDS with a minimum-width li1 bar added, and with
    one a grid step narrower."""
    rules, grid = S.spec()["rules"], S.spec()["grid"]
    ours = [c.name for c in C.all_cells()]
    folder = tmp_path_factory.mktemp("li1_bar")
    out = {}
    for side, width in (("inside", rules["li_width"]), ("past", rules["li_width"] - grid)):
        gds = _damaged_gds(run.result("6_final.gds"), folder / f"{side}.gds", lambda ly, t, w=width: _li1_box(ly, t, w))
        out[side] = BS.drc(gds, run.design, ours, folder / side)
    return out["inside"], out["past"]


def test_block_drc_gate_just_inside_and_just_past(li1_bar_drc):
    """A minimum-width li1 bar added to the merged GDS passes both tools; one grid step narrower fails both."""
    ok, bad = li1_bar_drc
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


def _schematic_lines(schematic: Path, master: str) -> tuple:
    """(lines of the LVS schematic, indices of the top-level instances of `master`)."""
    lines = schematic.read_text().splitlines()
    return lines, [i for i, ln in enumerate(lines) if ln.startswith("X") and ln.split()[-1] == master]


@pytest.mark.parametrize("func", ["lat_p_1", "lat_n_1"])
def test_lvs_gate_fails_latch_data_and_enable_swapped(lvs_parts, tmp_path, func):
    """One latch instance with its D and enable nets exchanged in the schematic: netgen must not match."""
    from etchsizer.schematic import netlist
    layout, schematic = lvs_parts
    cell = C.get(func)
    ports = BN._spice_subckts(netlist.spice(cell))[cell.name]
    d, en = 1 + ports.index(cell.latch.data), 1 + ports.index(cell.latch.enable)
    lines, idx = _schematic_lines(schematic, cell.name)
    words = lines[idx[0]].split()
    assert words[d] != words[en]
    words[d], words[en] = words[en], words[d]
    lines[idx[0]] = " ".join(words)
    bad = tmp_path / "swapped.spice"
    bad.write_text("\n".join(lines) + "\n")
    verdict = _netgen(layout, bad, tmp_path / "bad", "bad")
    assert not verdict.ok and verdict.problems


def test_lvs_gate_fails_latch_of_the_other_phase(lvs_parts, tmp_path):
    """One lat_n_1 instance written as a lat_p_1 (same pins in the same order) in the schematic: the
    layout's latch opens on the other clock level, and netgen must not match."""
    from etchsizer.schematic import netlist
    layout, schematic = lvs_parts
    n, p = C.get("lat_n_1"), C.get("lat_p_1")
    ports = {c.name: BN._spice_subckts(netlist.spice(c))[c.name] for c in (n, p)}
    assert [x.replace(n.latch.enable, "EN") for x in ports[n.name]] == \
        [x.replace(p.latch.enable, "EN") for x in ports[p.name]]
    lines, idx = _schematic_lines(schematic, n.name)
    lines[idx[0]] = lines[idx[0]].rsplit(" ", 1)[0] + f" {p.name}"
    bad = tmp_path / "phase.spice"
    bad.write_text("\n".join(lines) + "\n")
    verdict = _netgen(layout, bad, tmp_path / "bad", "bad")
    assert not verdict.ok and verdict.problems


@pytest.mark.parametrize("func", ["inv_4", "lat_p_1", "lat_n_1"])
def test_lvs_gate_fails_removed_instance(run, lvs_parts, tmp_path, func):
    """One instance of our cell deleted from the merged GDS: extraction then netgen must not match."""
    name = C.get(func).name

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
    corner = S.spec()["block"]["flow_corner"]
    assert f"ADDITIONAL_LIBS  = {tmp_path / f'{corner}.lib'}" in config
    cmd = BF.make_command(tmp_path / "config.mk", BF.flow_run(tmp_path))
    assert f"RCX_RULES={_spec_rc_rules(corner)}" in cmd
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


# ------------------------------------------------------------------ OpenSTA's reports read back
def test_sta_report_latch_paths_on_a_written_case():
    """A borrowing master under the SDC's limit and a slave under the limit its pulse width leaves."""
    from etchsizer.block import sta_report as R
    paths = R.latch_paths((CASES / "latch_paths.rpt").read_text())
    assert [(p.pin, p.slack, p.borrow, p.borrow_max) for p in paths] == [
        ("u_master/D", 0.0, 0.6001, 1.25), ("u_slave/D", 1.7498, 0.0, 2.42)]
    assert paths[0].margin == pytest.approx(1.25 - 0.6001) and paths[1].margin == pytest.approx(1.7498 + 2.42)


def test_sta_report_latch_path_without_borrowing_refused():
    from etchsizer.block import sta_report as R
    text = (CASES / "latch_paths.rpt").read_text()
    cut = re.sub(r"^actual time borrow .*\n", "", text, count=1, flags=re.M)
    with pytest.raises(BS.BlockError, match="time borrowing"):
        R.latch_paths(cut)


def test_sta_report_tables_on_written_cases():
    from etchsizer.block import sta_report as R
    rows = R.table((CASES / "end_table.rpt").read_text())
    assert [(r.pin, r.note, r.slack) for r in rows] == [
        ("u_slave/D", "es_sc_hd__lat_p_1", -0.05), ("stage[3].u_ff/D", "sky130_fd_sc_hd__dfxtp_1", 0.43),
        ("dout", "out", 1.58)]
    pulses = R.table((CASES / "pulse_table.rpt").read_text())
    assert [(r.pin, r.note, r.required, r.actual, r.slack) for r in pulses] == [
        ("u_slave/GATE", "high", 0.25, 2.498, 2.248), ("u_master/GATE_N", "low", 0.25, 2.502, 2.252)]
    # a slack whose verdict says otherwise is a report that cannot be trusted
    lying = (CASES / "end_table.rpt").read_text().replace("-0.050000 (VIOLATED)", "-0.050000 (MET)")
    with pytest.raises(BS.BlockError, match="disagree"):
        R.table(lying)


def _sta_copy(block_run, tmp_path) -> tuple:
    """(copy of the flow corner's STA folder, the script's stdout as its log holds it)."""
    corner = S.spec()["block"]["flow_corner"]
    src = Path(block_run[1]["timing"][corner]["log"]).parent
    dst = tmp_path / corner
    shutil.copytree(src, dst)
    return dst, (dst / "sta.log").read_text().split("\n--- stderr ---\n")[0]


def test_latch_checks_refuse_a_latch_left_out(run, block_run, tmp_path):
    """The latch data pins OpenSTA lists must be one per latch of the final netlist, each with its
    setup path and hold row, and every enable with a pulse width row; one left out is refused."""
    corner = S.spec()["block"]["flow_corner"]
    folder, stdout = _sta_copy(block_run, tmp_path)
    assert BS.latch_timing(run, stdout, folder, corner).count == block_run[1]["timing"][corner]["latches"]["count"]
    first_d = re.search(r"^ES> latch_d .*\n", stdout, re.M).group(0)
    with pytest.raises(BS.BlockError, match="latch data pins"):
        BS.latch_timing(run, stdout.replace(first_d, ""), folder, corner)
    enable = re.search(r"^ES> latch_enable (\S+)$", stdout, re.M).group(1)
    pulse = folder / BS.REPORTS["pulse"]
    pulse.write_text("".join(ln for ln in pulse.read_text().splitlines(keepends=True) if not ln.startswith(enable + " ")))
    with pytest.raises(BS.BlockError, match="min pulse width"):
        BS.latch_timing(run, stdout, folder, corner)
    pin = re.search(r"^ES> latch_d (\S+)$", stdout, re.M).group(1)
    folder, stdout = _sta_copy(block_run, tmp_path / "hold")
    hold = folder / BS.REPORTS["hold_ends"]
    hold.write_text("".join(ln for ln in hold.read_text().splitlines(keepends=True) if not ln.startswith(pin + " ")))
    with pytest.raises(BS.BlockError, match="setup or hold"):
        BS.latch_timing(run, stdout, folder, corner)
