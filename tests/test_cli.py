"""The command line (`python -m etchsizer STEP`): bad set-ups give one clear line naming what is
wrong and a non-zero exit, never a traceback; outputs go where $ES_BUILD (the Makefile's BUILD) says."""
import os
import subprocess
import sys

import pytest

from etchsizer import __main__ as cli
from etchsizer import cells as C
from etchsizer import spec as S
from etchsizer.schematic import netlist
from etchsizer.views import spice

KIT_STEPS = sorted(name for name, step in cli.STEPS.items() if step.kit)
ALL_STEPS = sorted(cli.STEPS)
TOOL_STEPS = sorted(name for name, step in cli.STEPS.items() if step.tools)


def etchsizer(*args, env=None, cwd=None):
    """Run the command line; returns (exit code, stdout, stderr)."""
    proc = subprocess.run([sys.executable, "-m", "etchsizer", *args], capture_output=True, text=True,
                          env=env or dict(os.environ), cwd=cwd or S.REPO, stdin=subprocess.DEVNULL)
    return proc.returncode, proc.stdout, proc.stderr


def one_line(stderr: str) -> str:
    lines = [ln for ln in stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "Traceback" not in stderr, stderr
    return lines[0]


def test_no_step_prints_usage_and_fails():
    code, out, _ = etchsizer()
    assert code == 2 and "usage: python -m etchsizer STEP" in out
    assert all(name in out for name in cli.STEPS)


def test_unknown_step_is_one_line():
    code, _, err = etchsizer("frobnicate")
    assert code == 2
    assert "unknown step 'frobnicate'" in one_line(err)


def tree_state() -> str:
    """What git sees of the work tree: changed and new files (a step that writes into the
    repository, the committed views or a stray folder, shows here)."""
    proc = subprocess.run(["git", "status", "--porcelain", "--untracked-files=all"], cwd=S.REPO,
                          capture_output=True, text=True, check=True)
    return proc.stdout


@pytest.mark.parametrize("step", ALL_STEPS)
def test_unknown_kit_names_the_kit_given(step, tmp_path):
    """Every step, those that draw without opening the kit's files among them: the kit the spec does
    not know is refused before anything is drawn or written."""
    before = tree_state()
    env = {**os.environ, "ES_KIT": "nokit", "ES_BUILD": str(tmp_path / "build")}
    code, out, err = etchsizer(step, env=env)
    assert code == 1 and out == ""
    line = one_line(err)
    assert line.startswith(f"etchsizer {step}: unknown process kit 'nokit'"), line
    assert tree_state() == before and not (tmp_path / "build").exists()


@pytest.mark.parametrize("word", ["--bogus", "--help", "-x"])
@pytest.mark.parametrize("step", ALL_STEPS)
def test_unknown_option_is_refused_before_any_work(step, word, tmp_path):
    """An option the step does not take is never read as an output folder: one line naming it and
    the step's usage, exit 2, nothing written (the step would otherwise run for minutes)."""
    before = tree_state()
    code, out, err = etchsizer(step, word, env={**os.environ, "ES_BUILD": str(tmp_path / "build")},
                               cwd=tmp_path)
    line = one_line(err)
    assert code == 2 and out == "", (code, out)
    assert line == f"etchsizer {step}: unknown option '{word}'; usage: python -m etchsizer {step} " \
                   f"{cli.STEPS[step].args}".rstrip(), line
    assert list(tmp_path.iterdir()) == [] and tree_state() == before


FIXED_ARITY = [s for s in ALL_STEPS if not cli.Usage.of(cli.STEPS[s].args).repeats]   # kitxor takes any number


@pytest.mark.parametrize("step", FIXED_ARITY)
def test_one_argument_too_many_is_refused(step, tmp_path):
    usage = cli.Usage.of(cli.STEPS[step].args)
    extra = [str(tmp_path / f"a{i}") for i in range(len(usage.positionals) + 1)]
    code, _, err = etchsizer(step, *extra, env={**os.environ, "ES_BUILD": str(tmp_path / "build")})
    assert code == 2 and f"unexpected argument '{extra[-1]}'" in one_line(err)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("step", ["le", "bench"])
def test_the_arguments_a_step_takes_pass_the_check(step):
    """The check refuses nothing the usage names (what the steps themselves read)."""
    usage = cli.Usage.of(cli.STEPS[step].args)
    cli.check_args(step, [f"/nowhere/{p}" for p in usage.positionals] + sorted(usage.flags))


def test_option_without_its_value_is_refused(tmp_path):
    code, _, err = etchsizer("block", str(tmp_path / "out"), "--views")
    assert code == 2 and "option '--views' needs a value" in one_line(err)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("content", [b"# not a layout\n", b""], ids=["markdown", "empty"])
def test_kitxor_refuses_a_file_that_is_not_a_layout(content, tmp_path):
    """Read before any cell is drawn: one line naming the file, exit 1, the output folder not made."""
    bad = tmp_path / "some.md"
    bad.write_bytes(content)
    code, out, err = etchsizer("kitxor", str(tmp_path / "out"), str(bad))
    line = one_line(err)
    assert code == 1 and out == "" and line.startswith(f"etchsizer kitxor: {bad} is not a layout file"), line
    assert not (tmp_path / "out").exists()


# --------------------------------------------------------------------------- a spec that breaks its rules
def _copy_with_spec(tmp_path, old: str, new: str):
    """The package and spec.yaml copied into tmp_path with one line of the spec changed."""
    import shutil
    shutil.copytree(S.REPO / "etchsizer", tmp_path / "etchsizer", ignore=shutil.ignore_patterns("__pycache__"))
    text = S.SPEC_FILE.read_text()
    assert text.count(old) == 1, old
    (tmp_path / "spec.yaml").write_text(text.replace(old, new))
    return tmp_path


SPEC_EDITS = {   # id: (line as committed, line changed, what the one line must say)
    "yaml syntax": ("  row_height: 2.72\n", "  row_height: 2.72:\n", "spec.yaml: line 69"),
    "negative nfet width": ("    w_min: 0.36 ", "    w_min: -0.36 ",
                            "devices.nfet.w_min is -0.36: the nfet's minimum width must be a positive length"),
    "off-grid rule": ("  poly_width: 0.15 ", "  poly_width: 0.152 ", "rules.poly_width is 0.152"),
    "supply as text": ("vdd: 1.80,", "vdd: high,", "corners.tt.vdd is 'high': a corner's supply must be"),
    "negative tolerance": ("  resim_match: {rel: 0.05,", "  resim_match: {rel: -0.05,",
                           "characterisation.resim_match.rel is -0.05: a tolerance (rel)"),
    "missing key": ("  row_height: 2.72\n", "\n", "template.row_height is missing"),
    "missing section": ("\nfaults:", "\nfaults_gone:", "faults is missing: the section must be a mapping"),
    "unknown corner": ("      corners: [tt, ss]    # a typical", "      corners: [tt, slow]    # a typical",
                       "views.verilog.latch.corners is ['tt', 'slow']: the latch check's corners must be a list"),
    "zero period": ("    clock_period: 5.0", "    clock_period: 0", "block.sdc.clock_period is 0"),
}


@pytest.mark.parametrize("edit", list(SPEC_EDITS))
def test_spec_outside_its_rules_is_one_line(edit, tmp_path):
    old, new, says = SPEC_EDITS[edit]
    root = _copy_with_spec(tmp_path / "repo", old, new)
    code, out, err = etchsizer("cells", str(tmp_path / "out"), cwd=root,
                               env={**os.environ, "ES_BUILD": str(tmp_path / "build")})
    line = one_line(err)
    assert code == 1 and out == "" and line.startswith("etchsizer cells: spec.yaml") and says in line, line
    assert not (tmp_path / "out").exists() and not (tmp_path / "build").exists()


def test_committed_spec_keeps_its_rules():
    import yaml
    from etchsizer import spec_check
    assert spec_check.problems(yaml.safe_load(S.SPEC_FILE.read_text())) == []


GRID = S.spec()["grid"]
RULE_EDGES = [  # (rule kind, value just inside, value just past)
    ("length", GRID, 0.0), ("length", GRID, GRID * 1.001), ("positive", 1e-9, 0.0),
    ("nonneg", 0.0, -1e-12), ("fraction", 0.999, 1.0), ("fraction", 0.001, 0.0),
    ("coordinate", -GRID, -GRID * 1.001), ("grid_nonneg", 0.0, -GRID), ("count", 1, 0),
    ("band", [0.0, GRID], [GRID, GRID]), ("ascending", [GRID, 2 * GRID], [GRID, GRID]),
    ("layer", [65535, 0], [65536, 0]), ("text", "tt", " "), ("percent", 100, 100.1), ("percent", 0.1, 0),
    ("whole", 0, -1), ("whole", 3, 3.5),
]


def test_spec_corner_lists_name_the_spec_corners():
    from etchsizer import spec_check
    known = tuple(S.spec()["corners"])
    assert spec_check._check("corners", ["tt", "ss"], GRID, known) is None
    assert spec_check._check("corners", ["tt", "sss"], GRID, known) is not None
    assert spec_check._check("corners", [], GRID, known) is not None


@pytest.mark.parametrize("kind, inside, past", RULE_EDGES)
def test_spec_rule_edges(kind, inside, past):
    from etchsizer import spec_check
    assert spec_check._check(kind, inside, GRID) is None
    assert spec_check._check(kind, past, GRID) is not None


@pytest.mark.parametrize("step", KIT_STEPS)
def test_pdk_root_unset(step):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    code, _, err = etchsizer(step, env=env)
    line = one_line(err)
    assert code == 1 and "$PDK_ROOT is not set" in line and "'sky130A'" in line, line


@pytest.mark.parametrize("step", KIT_STEPS)
def test_pdk_root_empty(step):
    code, _, err = etchsizer(step, env={**os.environ, "PDK_ROOT": ""})
    line = one_line(err)
    assert code == 1 and "$PDK_ROOT is empty" in line, line


@pytest.mark.parametrize("step", TOOL_STEPS)
def test_missing_tool_is_named(step, tmp_path):
    """PATH holds nothing: the step's first tool is named, as not installed."""
    code, _, err = etchsizer(step, env={**os.environ, "PATH": str(tmp_path)})
    line = one_line(err)
    first = cli.STEPS[step].tools[0]
    assert code == 1 and f"the tool '{first}' is not installed or not on PATH" in line, line


def test_flow_home_unset():
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    code, _, err = etchsizer("block", env=env)
    line = one_line(err)
    assert code == 1 and line == "etchsizer block: $FLOW_HOME is not set", line


def test_flow_home_not_a_folder(tmp_path):
    code, _, err = etchsizer("block", env={**os.environ, "FLOW_HOME": str(tmp_path / "nowhere")})
    assert code == 1 and "$FLOW_HOME is" in one_line(err)


def test_a_step_error_is_one_line(tmp_path):
    """An error raised inside a step (here: the block's views folder holds no views) is one line,
    the last, after the step's progress lines."""
    code, _, err = etchsizer("block", str(tmp_path / "out"), "--views", str(tmp_path / "empty"))
    errors = [ln for ln in err.splitlines() if ln.startswith("etchsizer ")]
    assert code == 1 and "Traceback" not in err and len(errors) == 1, err
    assert err.strip().splitlines()[-1] == errors[0] and "views" in errors[0]


def test_cells_go_where_es_build_says(tmp_path):
    """`make cells` writes each cell's GDS with its schematic beside it, and the library GDS,
    under $ES_BUILD; nothing under the repository."""
    before = set((S.REPO / "build").rglob("*")) if (S.REPO / "build").exists() else set()
    code, out, err = etchsizer("cells", env={**os.environ, "ES_BUILD": str(tmp_path)})
    assert code == 0, err
    lib = S.spec()["library"]["name"]
    assert (tmp_path / "cells" / f"{lib}.gds").is_file()
    for cell in C.all_cells():
        folder = tmp_path / "cells" / cell.name
        assert (folder / f"{cell.name}.gds").is_file()
        assert (folder / f"{cell.name}.spice").read_text() == netlist.spice(cell)
    after = set((S.REPO / "build").rglob("*")) if (S.REPO / "build").exists() else set()
    assert after == before


def test_build_dir_follows_es_build(monkeypatch, tmp_path):
    monkeypatch.setenv("ES_BUILD", str(tmp_path))
    assert S.build_dir() == tmp_path.resolve()
    monkeypatch.setenv("ES_BUILD", "")
    assert S.build_dir() == S.REPO / "build"


def test_committed_spice_view_is_every_schematic():
    """views/es_sc_hd.spice: what the writer regenerates, one subcircuit per cell, each the cell's
    schematic (the LVS reference)."""
    text = spice.view_path().read_text()
    assert text == spice.render()
    for cell in C.all_cells():
        assert netlist.spice(cell).strip() in text
    assert text.count(".SUBCKT ") == len(C.all_cells())
