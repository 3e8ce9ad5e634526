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


@pytest.mark.parametrize("step", KIT_STEPS)
def test_unknown_kit_names_the_kit_given(step):
    code, out, err = etchsizer(step, env={**os.environ, "ES_KIT": "nokit"})
    assert code == 1 and out == ""
    line = one_line(err)
    assert line.startswith(f"etchsizer {step}: unknown process kit 'nokit'"), line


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
