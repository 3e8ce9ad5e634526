"""The step that runs the cases kept beside the repository (.ci/shared_cases.py): a verdict counts only
when the check that owns it made it. Each input the runner reads is removed or garbled here (the
table, a named file, a patch, a tool on PATH, the check itself crashing) and must end in a miss;
beside each, the intact input gives no miss, so a runner that missed everything would fail too."""
import difflib
import importlib.util
import os
from pathlib import Path

import klayout.db as kdb
import pytest

from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.layout import stick as L
from etchsizer.signoff import damage

REPO = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("shared_cases", REPO / ".ci" / "shared_cases.py")
R = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(R)

PROBE = "tests/cases/shared_runner/probe.py"
SPICE_VIEW = REPO / "views" / "es_sc_hd.spice"


def make_case(folder: Path, readme: str, files: dict | None = None) -> Path:
    folder.mkdir(parents=True)
    (folder / "README.md").write_text(readme)
    for name, data in (files or {}).items():
        path = folder / name
        path.write_bytes(data) if isinstance(data, bytes) else path.write_text(data)
    return folder


def table(header: str, rows: list[str]) -> str:
    cols = header.count("|") - 1
    return f"# a case\n\n{header}\n|{'---|' * cols}\n" + "".join(f"{r}\n" for r in rows) + "\nText after.\n"


def missed(misses: list[str], name: str) -> list[str]:
    return [m for m in misses if name in m]


# --------------------------------------------------------------------------- a case that names nothing
@pytest.mark.parametrize("handler", ["kit_copy_resized", "lvs_port_order", "case_runner_inputs"])
def test_a_case_without_its_table_checks_nothing_and_misses(handler, tmp_path):
    case = make_case(tmp_path / "c-x", "# a case\n\nIts table of inputs is gone.\n")
    misses = getattr(R, handler)(case)
    assert len(misses) == 1 and "no table" in misses[0]


def test_a_named_file_not_there_or_a_short_row_is_a_miss(tmp_path):
    case = make_case(tmp_path / "c-x", table("| file | change | expected |",
                                             ["| here.spice | es_sc_hd__inv_1 | fail |",
                                              "| gone.spice | es_sc_hd__inv_1 | fail |",
                                              "| short.spice | fail |"]), {"here.spice": "* x\n"})
    rows, misses = R.inputs(case, 3)
    assert rows == [["here.spice", "es_sc_hd__inv_1", "fail"]]
    assert len(missed(misses, "gone.spice")) == 1 and len(missed(misses, "short.spice")) == 1 and len(misses) == 2


# --------------------------------------------------------------------------- LVS
@pytest.fixture(scope="module")
def lvs_files():
    text = SPICE_VIEW.read_text()
    return {"view.spice": text,
            "swapped.spice": damage.swap_subckt_ports(text, "es_sc_hd__inv_1", "A", "Y"),
            "garbled.spice": text.replace(".subckt es_sc_hd__inv_1", ".subckt es_sc_hd__inv_one")
                                 .replace(".SUBCKT es_sc_hd__inv_1", ".SUBCKT es_sc_hd__inv_one")}


LVS_HEADER = "| file | change | expected verdict |"


def test_lvs_verdicts_come_from_the_lvs_result(lvs_files, tmp_path):
    """Each row is one LVS of inv_1's drawing; those whose verdict differs from the expected one miss,
    and so does the file without the cell (LVS cannot run on it: an error is no 'fail')."""
    assert "es_sc_hd__inv_one" in lvs_files["garbled.spice"]
    rows = ["| view.spice | es_sc_hd__inv_1 as committed | match |",
            "| swapped.spice | es_sc_hd__inv_1 A and Y swapped | fail |",
            "| garbled.spice | es_sc_hd__inv_1 absent | fail |",
            "| `view.spice` | es_sc_hd__inv_1 as committed, said to fail | fail |"]
    case = make_case(tmp_path / "c-lvs", table(LVS_HEADER, rows), lvs_files)
    misses = R.lvs_port_order(case)
    assert len(misses) == 2, misses
    assert "LVS error" in missed(misses, "garbled.spice")[0]
    assert "LVS match, expected fail" in missed(misses, "view.spice")[0]


def test_lvs_without_netgen_is_a_miss(lvs_files, tmp_path, monkeypatch):
    case = make_case(tmp_path / "c-lvs", table(LVS_HEADER, ["| swapped.spice | es_sc_hd__inv_1 A, Y | fail |"]),
                     lvs_files)
    monkeypatch.setenv("PATH", R.path_without("netgen", tmp_path / "path"))
    misses = R.lvs_port_order(case)
    assert len(misses) == 1 and "LVS error" in misses[0] and "netgen" in misses[0]


@pytest.mark.parametrize("got, verdict", [
    ({"ok": False, "problems": ["kit: final result 'x'"], "netgen": {"kit": {"report": True}, "fingers": {"report": True}}},
     "fail"),
    ({"ok": True, "problems": [], "netgen": {"kit": {"report": True}, "fingers": {"report": True}}}, "match"),
    ({"ok": False, "problems": ["kit: no final result"], "netgen": {"kit": {"report": False}, "fingers": {"report": True}}},
     "error"),
    ({"ok": False, "problems": [], "netgen": {"kit": {"report": True}}}, "error"),
    ({"ok": False, "problems": [], "netgen": {"kit": {"report": True}, "fingers": {"report": True}}}, "error"),
])
def test_lvs_verdict_needs_both_netgen_reports(got, verdict):
    assert R.lvs_verdict(got)[0] == verdict


# --------------------------------------------------------------------------- kit copies
def kit_copy(path: Path, kit_cell: str) -> bytes:
    kit = kdb.Layout()
    kit.read(str(S.kit()["kit_gds"]))
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    cell = copy.create_cell("es_sc_hd__copy")
    cell.copy_tree(kit.cell(f"sky130_fd_sc_hd__{kit_cell}"))
    cell.flatten(True)
    copy.write(str(path))
    return path.read_bytes()


def test_kit_copy_verdict_is_the_checks_own_line(tmp_path):
    """A renamed kit cell is named its copy (no miss); our own inv_1 said to be one, a file that is not
    a layout, and an expected verdict that names no kit cell each miss."""
    ours = L.write_gds(C.get("inv_1"), tmp_path / "ours.gds").read_bytes()
    files = {"copy.gds": kit_copy(tmp_path / "k.gds", "inv_1"), "ours.gds": ours, "text.gds": "not a layout\n"}
    rows = ["| copy.gds | kit inv_1 renamed | copy of sky130_fd_sc_hd__inv_1 |",
            "| ours.gds | our inv_1 | copy of sky130_fd_sc_hd__inv_1 |",
            "| text.gds | text | copy of sky130_fd_sc_hd__inv_1 |",
            "| copy.gds | kit inv_1 renamed | a copy |"]
    case = make_case(tmp_path / "c-kit", table("| file | made from | expected |", rows), files)
    misses = R.kit_copy_resized(case)
    assert len(misses) == 3, misses
    assert "not named a copy" in missed(misses, "ours.gds")[0]
    assert "not read as a layout" in missed(misses, "text.gds")[0]
    assert "is not 'copy of CELL'" in missed(misses, "copy.gds")[0]


# --------------------------------------------------------------------------- deliberate test bugs
def patch_text(rel: str, old: str, new: str) -> str:
    """A unified diff of one line of a repository file, as `git diff` writes it (-p1)."""
    before = (REPO / rel).read_text().splitlines(keepends=True)
    lines = [i for i, ln in enumerate(before) if old in ln]
    assert len(lines) == 1, f"{old!r} is not one line of {rel}"
    after = list(before)
    after[lines[0]] = before[lines[0]].replace(old, new)
    return "DELIBERATE TEST BUG, for a scratch copy only.\n\n" + "".join(
        difflib.unified_diff(before, after, f"a/{rel}", f"b/{rel}"))


ENGINE = "etchsizer/le/engine.py"
ROUNDING_BUG = ("math.floor(steps + 0.5)", "math.floor(steps)")
COMMENT_ONLY = ("rounded half up (Python", "rounded half up, (Python")


def test_a_bug_the_tests_catch_is_caught(tmp_path):
    case = make_case(tmp_path / "c-p", "# a case\n\n`rounding.patch`\n",
                     {"rounding.patch": patch_text(ENGINE, *ROUNDING_BUG)})
    assert R.patched_tests_fail(case, [PROBE]) == []


def test_no_patch_is_a_miss(tmp_path):
    case = make_case(tmp_path / "c-p", "# a case\n\n`rounding.patch` is named, and gone.\n")
    misses = R.patched_tests_fail(case, [PROBE])
    assert len(misses) == 2 and missed(misses, "rounding.patch") and missed(misses, "no deliberate test bug")


def test_a_bug_no_test_sees_or_a_patch_that_does_not_apply_is_a_miss(tmp_path):
    stale = patch_text(ENGINE, *ROUNDING_BUG).replace("math.floor(steps + 0.5)", "math.floor(steps + 0.25)")
    case = make_case(tmp_path / "c-p", "# a case\n", {"comment.patch": patch_text(ENGINE, *COMMENT_ONLY),
                                                      "stale.patch": stale,
                                                      "rounding.patch": patch_text(ENGINE, *ROUNDING_BUG)})
    misses = R.patched_tests_fail(case, [PROBE])
    assert len(misses) == 2, misses
    assert "no test failed" in missed(misses, "comment.patch")[0]
    assert "does not apply" in missed(misses, "stale.patch")[0]


def test_a_test_that_fails_unpatched_too_catches_nothing(tmp_path, monkeypatch):
    """The environment breaks the test in both copies (as a tool missing from PATH would): the patched
    failure is not the bug's doing."""
    case = make_case(tmp_path / "c-p", "# a case\n", {"rounding.patch": patch_text(ENGINE, *ROUNDING_BUG)})
    monkeypatch.setenv("ES_PROBE_BROKEN", "1")
    misses = R.patched_tests_fail(case, [PROBE])
    assert len(misses) == 1 and "fails without the patch too" in misses[0]


# --------------------------------------------------------------------------- the runner's own inputs
def test_runner_runs_must_each_miss(lvs_files, tmp_path):
    """Rows on a garbled case (misses: wanted), on an intact case (no miss: that row misses), on the real
    cases with netgen off PATH (misses: wanted), and naming the runner's own case (cannot run)."""
    cases = tmp_path / "cases"
    make_case(cases / "c-lvs-port-order", table(LVS_HEADER, ["| view.spice | es_sc_hd__inv_1 | match |"]), lvs_files)
    make_case(cases / "meta" / "intact" / "c-lvs-port-order",
              table(LVS_HEADER, ["| view.spice | es_sc_hd__inv_1 | match |"]), lvs_files)
    make_case(cases / "meta" / "no-table" / "c-lvs-port-order", "# no table\n")
    header = "| run | cases folder | case name | what is missing | expected |"
    rows = ["| 1 | no-table | c-lvs-port-order | the table | miss, exit 1 |",
            "| 2 | intact | c-lvs-port-order | nothing | miss, exit 1 |",
            "| 3 | the real `../shared/cases` | c-lvs-port-order | `netgen` on `PATH` | miss, exit 1 |",
            "| 4 | intact | meta | itself | miss, exit 1 |"]
    make_case(cases / "meta" / "meta", "")
    (cases / "meta" / "README.md").write_text(table(header, rows))
    misses = R.case_runner_inputs(cases / "meta")
    assert [m.split(":")[0] for m in misses] == ["meta run 2", "meta run 4"], misses
    assert "got exit 0, 0 miss(es)" in misses[0]
    assert R.lvs_port_order(cases / "c-lvs-port-order") == []       # the real case itself passes


def test_without_the_patch_program_nothing_is_applied_and_it_misses(tmp_path, monkeypatch):
    case = make_case(tmp_path / "c-p", "# a case\n", {"rounding.patch": patch_text(ENGINE, *ROUNDING_BUG)})
    monkeypatch.setenv("PATH", R.path_without("patch", tmp_path / "path"))
    misses = R.patched_tests_fail(case, [PROBE])
    assert len(misses) == 1 and "does not apply" in misses[0]


def test_a_case_that_crashes_is_a_miss(tmp_path, monkeypatch, capsys):
    """The runner goes on past a case whose check raised, and counts it missed."""
    make_case(tmp_path / "c-crash", "# a case\n")
    monkeypatch.setitem(R.CASES, "c-crash", lambda case: [][0])
    assert R.main([str(tmp_path), "c-crash", "c-unknown"]) == 1
    out = capsys.readouterr().out
    assert "MISS c-crash: the case could not run: IndexError" in out and "MISS c-unknown" in out
    assert "shared cases: 2 run, 2 missed" in out


# --------------------------------------------------------------------------- retention at two gmins
def test_retention_case_inputs(lvs_files, tmp_path):
    """The keeper-cut lat_p_1 schematic gives one verdict at both gmins (no miss); a README naming no
    netlist, a named netlist not there, and a netlist holding no latch (the check cannot run) miss."""
    from etchsizer.cells import faults
    from etchsizer.schematic import netlist
    cut = netlist.write(faults.keeper_cut(C.get("lat_p_1")), tmp_path / "cut.spice").read_text()
    good = make_case(tmp_path / "good", "# a case\n\n`cut.spice`\n", {"cut.spice": cut})
    assert R.keeper_cut_gmin(good) == []
    bad = make_case(tmp_path / "bad", "# a case\n\n`inv.spice`, `gone.spice`\n", {"inv.spice": lvs_files["view.spice"]})
    misses = R.keeper_cut_gmin(bad)
    assert len(misses) == 2 and "did not run" in missed(misses, "inv.spice")[0] and missed(misses, "gone.spice")
    assert R.keeper_cut_gmin(make_case(tmp_path / "none", "# a case\n\nNo netlist.\n")) == \
        ["none: its README names no netlist, so nothing would be checked"]
