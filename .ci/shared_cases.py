"""Run the cases kept beside the repository (../shared/cases), each as it stands, and require the
verdict its README gives. Usage: shared_cases.py CASES_DIR NAME [NAME ...]; exits 1 on any miss.

Each case is a folder with a README.md whose table (or text) names its inputs and the expected
verdict. A verdict counts only when the check that owns it produced it:
  - a case that names no input, or an input that is not there, is a miss (it checks nothing);
  - the kit-copy verdict is the check's own line for the file's top cell, with no error reported;
  - an LVS verdict comes from the LVS result (netgen's two reports, the port-order and port
    comparisons), never from an exit code: a crash, a missing tool or a missing file is a miss;
  - a retention verdict is the same at the spec's gmin and a decade lower, and the product's own
    retention check gives it;
  - a deliberate test bug is caught only by a test that fails with the bug applied and passes on
    an unpatched copy run the same way (a test failing on both failed for another reason: a missing
    tool, a broken fixture).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
PY = str(REPO / ".venv" / "bin" / "python")
THIS = Path(__file__).resolve()


# --------------------------------------------------------------------------- reading a case
def table_rows(readme: Path) -> list[list[str]]:
    """The cells of every row of the README's first table, header and rule excluded."""
    rows = []
    for line in readme.read_text().splitlines():
        if not line.startswith("|"):
            if rows:
                break
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        rows.append(cells)
    return rows[1:]


def plain(cell: str) -> str:
    return cell.replace("`", "").strip()


def inputs(case: Path, columns: int) -> tuple[list[list[str]], list[str]]:
    """(rows whose first cell names a file of the case that is there, misses). A README without a
    table, a row of the wrong width, or a named file that is missing is a miss."""
    rows, misses = table_rows(case / "README.md"), []
    if not rows:
        return [], [f"{case.name}: its README has no table of inputs, so nothing would be checked"]
    present = []
    for row in rows:
        if len(row) != columns:
            misses.append(f"{case.name}: a table row has {len(row)} cells, not {columns}: {' | '.join(row)}")
        elif not (case / plain(row[0])).is_file():
            misses.append(f"{case.name}/{plain(row[0])}: named in the table, not in the case folder")
        else:
            present.append([plain(c) for c in row])
    return present, misses


def named(case: Path, ending: str) -> list[str]:
    """The file names ending in .`ending` that the case's README mentions."""
    return sorted(set(re.findall(rf"[\w.-]+\.{ending}\b", (case / "README.md").read_text())))


def named_missing(case: Path, ending: str) -> list[str]:
    return [f"{case.name}/{n}: named in the README, not in the case folder" for n in named(case, ending)
            if not (case / n).is_file()]


def run(cmd: list[str], cwd: Path = REPO, env: dict | None = None, **kw) -> subprocess.CompletedProcess:
    """The command's result; a program that is not there gives exit 127, as a shell would."""
    env = dict(env or os.environ, OMP_NUM_THREADS="1")
    try:
        return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL, **kw)
    except FileNotFoundError as err:
        return subprocess.CompletedProcess(cmd, 127, "", f"{cmd[0]}: {err.strerror}")


def last_line(r: subprocess.CompletedProcess) -> str:
    lines = (r.stdout + r.stderr).strip().splitlines()
    return lines[-1] if lines else "(no output)"


# --------------------------------------------------------------------------- kit copies
TOP_CELLS = "import sys, klayout.db as k; ly = k.Layout(); ly.read(sys.argv[1]); print(*[c.name for c in ly.top_cells()])"


def kit_copy_resized(case: Path) -> list[str]:
    """Each GDS through the kit-copy check (`python -m etchsizer kitxor`): the check's own line for
    the file's top cell names the kit cell copied, the exit code is the copy verdict's (1), and no
    error was reported."""
    rows, misses = inputs(case, 3)
    out = Path(tempfile.mkdtemp(prefix="kitcopy-"))
    for file, _made_from, expected in rows:
        want = re.fullmatch(r"copy of (\S+)", expected)
        if not want:
            misses.append(f"{case.name}/{file}: expected verdict '{expected}' is not 'copy of CELL'")
            continue
        kit_cell, gds = want.group(1), case / file
        tops = run([PY, "-c", TOP_CELLS, str(gds)])
        if tops.returncode != 0 or not tops.stdout.split():
            misses.append(f"{case.name}/{file}: not read as a layout: {last_line(tops)}")
            continue
        r = run([PY, "-m", "etchsizer", "kitxor", str(out), str(gds)])
        errors = [ln for ln in r.stderr.splitlines() if ln.startswith(("etchsizer", "Traceback"))]
        for top in tops.stdout.split():
            checked = any(ln.startswith(f"{top}: nearest ") for ln in r.stdout.splitlines())
            copied = any(ln.startswith(f"{top}: COPY OF {kit_cell} ") for ln in r.stdout.splitlines())
            verdict = (f"exit {r.returncode}, {top} {'checked' if checked else 'never checked'}, "
                       f"{'named' if copied else 'not named'} a copy of {kit_cell}"
                       + (f", error: {errors[0]}" if errors else ""))
            print(f"  {file}: {verdict}")
            if r.returncode != 1 or not (checked and copied) or errors:
                misses.append(f"{case.name}/{file}: {verdict}")
    shutil.rmtree(out, ignore_errors=True)
    return misses


# --------------------------------------------------------------------------- LVS
LVS_WITH_SCHEMATIC = """
import json, sys
from pathlib import Path
from etchsizer import cells as C
from etchsizer.layout import stick as L
from etchsizer.signoff import lvs
cell = next(c for c in C.all_cells() if c.name == sys.argv[1])
work, schematic = Path(sys.argv[3]), Path(sys.argv[2])
r = lvs.lvs(cell, L.write_gds(cell, work / f"{cell.name}.gds"), work, schematic=schematic)
print(json.dumps({"ok": r.ok, "problems": r.problems,
                  "netgen": {v.tag: {"report": v.report.is_file()} for v in r.verdicts}}))
"""


def lvs_verdict(got: dict) -> tuple[str, str]:
    """('match' or 'fail', why) from the LVS result; 'error' when netgen's two reports do not stand
    behind it."""
    if set(got["netgen"]) != {"kit", "fingers"} or not all(v["report"] for v in got["netgen"].values()):
        return "error", f"netgen's reports missing: {got['netgen']}"
    if got["ok"] != (not got["problems"]):
        return "error", f"verdict {got['ok']} beside problems {got['problems']}"
    return ("match", "netgen matched uniquely, ports in order") if got["ok"] else \
        ("fail", "; ".join(got["problems"])[:300])


def lvs_port_order(case: Path) -> list[str]:
    """Each schematic file as the named cell's LVS reference against its drawn layout."""
    rows, misses = inputs(case, 3)
    for file, change, expected in rows:
        cell = re.search(r"\b(\w+__\w+)\b", change)
        if not cell or expected not in ("match", "fail"):
            misses.append(f"{case.name}/{file}: no cell named in '{change}', or the verdict '{expected}' is neither match nor fail")
            continue
        work = Path(tempfile.mkdtemp(prefix="lvsport-"))
        r = run([PY, "-c", LVS_WITH_SCHEMATIC, cell.group(1), str(case / file), str(work)])
        try:
            verdict, why = lvs_verdict(json.loads(r.stdout.strip().splitlines()[-1]))
        except (IndexError, ValueError, KeyError):
            verdict, why = "error", f"LVS did not run to a result (exit {r.returncode}): {last_line(r)}"
        print(f"  {file} ({cell.group(1)}): LVS {verdict}: {why}")
        if r.returncode != 0 or verdict != expected:
            misses.append(f"{case.name}/{file}: LVS {verdict}, expected {expected}: {why}")
        shutil.rmtree(work, ignore_errors=True)
    return misses


# --------------------------------------------------------------------------- deliberate test bugs
def scratch_copy(folder: Path) -> Path:
    """The repository's files (tracked, and new ones git does not ignore) copied into `folder`, its
    .venv linked beside them."""
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=REPO,
                           capture_output=True, text=True, check=True).stdout.split("\0")
    for rel in filter(None, files):
        if not (REPO / rel).is_file():
            continue
        dst = folder / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPO / rel, dst)
    (folder / ".venv").symlink_to(REPO / ".venv")
    return folder


def case_patches(case: Path) -> tuple[list[Path], list[str]]:
    """(the case's *.patch files, misses): none at all, or one its README names that is not there."""
    present, misses = sorted(case.glob("*.patch")), named_missing(case, "patch")
    if not present:
        misses.append(f"{case.name}: no deliberate test bug (*.patch) in the case, so nothing would be checked")
    return present, misses


def pytest(copy: Path, args: list[str]) -> tuple[subprocess.CompletedProcess, list[str], list[str]]:
    """pytest in `copy`: (run, node ids that failed or errored, node ids that passed)."""
    r = run([PY, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", *args], cwd=copy)
    ids = lambda *words: [ln.split()[1] for ln in r.stdout.splitlines()
                          if ln.startswith(words) and len(ln.split()) > 1 and "::" in ln.split()[1]]
    return r, ids("FAILED ", "ERROR "), ids("PASSED ")


def patched_tests_fail(case: Path, tests: list[str]) -> list[str]:
    """Each deliberate test bug (*.patch) on a scratch copy of its own: the patch must apply and a
    test of the given modules must then fail (-x stops at the first), and every test that failed
    there must pass on an unpatched scratch copy, run the same way."""
    patches, misses = case_patches(case)
    copies = {p: scratch_copy(Path(tempfile.mkdtemp(prefix=f"{p.stem}-")) / "p") for p in patches}   # all first
    clean = scratch_copy(Path(tempfile.mkdtemp(prefix="unpatched-")) / "p") if patches else None
    caught = {}                                          # patch -> node ids that failed with it applied
    for patch in patches:
        copy = copies[patch]
        applied = run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy)
        if applied.returncode != 0:
            misses.append(f"{case.name}/{patch.name}: does not apply: {last_line(applied)}")
            continue
        r, failed, _ = pytest(copy, ["-x", *tests])
        print(f"  {patch.name}: pytest exit {r.returncode}: {', '.join(failed) or last_line(r)}")
        if r.returncode != 1 or not failed:
            misses.append(f"{case.name}/{patch.name}: no test failed (pytest exit {r.returncode}: {last_line(r)})")
        else:
            caught[patch] = failed
        shutil.rmtree(copy.parent, ignore_errors=True)
    if caught:
        ids = sorted({i for failed in caught.values() for i in failed})
        r, failed, passed = pytest(clean, ids)
        print(f"  unpatched: pytest exit {r.returncode} on {len(ids)} test(s): {len(passed)} passed")
        for patch, failed_patched in caught.items():
            also = [i for i in failed_patched if i not in passed]
            if also:
                misses.append(f"{case.name}/{patch.name}: {', '.join(also)} fails without the patch too "
                              f"(unpatched pytest exit {r.returncode}: {last_line(r)})")
    if clean:
        shutil.rmtree(clean.parent, ignore_errors=True)
    return misses


SLOW_CORNER_TESTS = ["tests/test_latch_vectors.py", "tests/test_latch_faults.py", "tests/test_verilog.py"]
BLOCK_TESTS = ["tests/test_block.py"]


# --------------------------------------------------------------------------- retention and gmin
RETENTION_AT_TWO_GMINS = """
import json, sys
from pathlib import Path
from etchsizer import cells as C
from etchsizer.schematic import spicefile
from etchsizer.views import liberty as Lb, verilog as V
netlist, work = Path(sys.argv[1]), Path(sys.argv[2])
name, ports = spicefile.subckt_header(netlist)
cell = next(c for c in C.all_cells() if c.name == name and c.sequential)
dut = Lb.Dut(netlist, name, tuple(ports), "schematic")
out = {}
for k in V.latch_corners():
    vdd = V.sim.supply(k)
    runs = V.retention_runs(cell, k, dut, work / k)
    out[k] = {f"{g:g}": {s: V.logic_level(q, vdd) for s, q in got.items()} for g, got in runs.items()}
    try:
        out[k]["product"] = sorted(s for s, level in V.retention_verdict(cell, k, runs).items() if level != s)
    except V.VerilogError as err:
        out[k]["product"] = f"refused: {err}"
print(json.dumps(out))
"""


def losses(stored: list) -> str:
    return "loses stored " + "/".join(map(str, sorted(stored))) if stored else "keeps 0 and 1"


def keeper_cut_gmin(case: Path) -> list[str]:
    """Each latch netlist the README names through the retention check at every latch corner: its
    two runs (the spec's gmin and a decade lower) must give one verdict, and the product's verdict
    on them must be that one, not a refusal."""
    netlists, misses = named(case, "spice"), named_missing(case, "spice")
    if not netlists:
        misses.append(f"{case.name}: its README names no netlist, so nothing would be checked")
    for file in (n for n in netlists if (case / n).is_file()):
        work = Path(tempfile.mkdtemp(prefix="retention-"))
        r = run([PY, "-c", RETENTION_AT_TWO_GMINS, str(case / file), str(work)])
        try:
            got = json.loads(r.stdout.strip().splitlines()[-1])
        except (IndexError, ValueError):
            misses.append(f"{case.name}/{file}: the retention check did not run (exit {r.returncode}): {last_line(r)}")
            continue
        for corner, runs in got.items():
            product = runs.pop("product")
            lost = {g: [int(s) for s, level in v.items() if level != int(s)] for g, v in runs.items()}
            said = ", ".join(f"gmin {g}: {losses(v)}" for g, v in lost.items())
            print(f"  {file} {corner}: {said}; the product's verdict: "
                  f"{product if isinstance(product, str) else losses(product)}")
            if len({tuple(sorted(v)) for v in lost.values()}) != 1:
                misses.append(f"{case.name}/{file} {corner}: the verdict moves with gmin ({said})")
            elif product != sorted(next(iter(lost.values()))):
                misses.append(f"{case.name}/{file} {corner}: the product's verdict is {product} beside {said}")
        shutil.rmtree(work, ignore_errors=True)
    return misses


# --------------------------------------------------------------------------- the runner's own inputs
def path_without(tool: str, folder: Path) -> str:
    """$PATH with `tool` gone: each folder of PATH that holds it is replaced by a folder of links to
    everything else it holds."""
    parts = []
    for i, d in enumerate(os.environ.get("PATH", "").split(os.pathsep)):
        if not (Path(d) / tool).exists():
            parts.append(d)
            continue
        farm = folder / f"path{i}"
        farm.mkdir(parents=True)
        for entry in Path(d).iterdir():
            if entry.name != tool:
                (farm / entry.name).symlink_to(entry)
        parts.append(str(farm))
    return os.pathsep.join(parts)


def case_runner_inputs(case: Path) -> list[str]:
    """Each row: this runner on a garbled copy of a case (or on the real cases with a tool taken off
    PATH) must report a miss and exit as the row expects."""
    rows, misses = table_rows(case / "README.md"), []
    if not rows:
        return [f"{case.name}: its README has no table of runs, so nothing would be checked"]
    for row in rows:
        if len(row) != 5:
            misses.append(f"{case.name}: a table row has {len(row)} cells, not 5: {' | '.join(row)}")
            continue
        number, folder, name, missing, expected = (plain(c) for c in row)
        real = "../shared/cases" in folder
        cases_dir = case.parent if real else case / folder
        tool = re.search(r"`([\w.+-]+)` on `PATH`", row[3])
        code = re.fullmatch(r"miss, exit (\d+)", expected)
        if not code or name == case.name or not (cases_dir / name / "README.md").is_file():
            misses.append(f"{case.name} run {number}: cannot be run as written ({folder}, {name}, {expected})")
            continue
        scratch = Path(tempfile.mkdtemp(prefix="runner-"))
        env = dict(os.environ)
        if tool:
            env["PATH"] = path_without(tool.group(1), scratch)
            if shutil.which(tool.group(1), path=env["PATH"]):
                misses.append(f"{case.name} run {number}: {tool.group(1)} is still on PATH")
                continue
        elif real:
            misses.append(f"{case.name} run {number}: the real cases with nothing missing: '{missing}'")
            continue
        r = run([PY, str(THIS), str(cases_dir), name], env=env)
        summary = re.search(r"shared cases: 1 run, (\d+) missed", r.stdout)
        said = [ln for ln in r.stdout.splitlines() if ln.startswith("MISS ")]
        verdict = f"exit {r.returncode}, {len(said)} miss(es)" + (f": {said[0][5:][:160]}" if said else "")
        print(f"  run {number} ({folder}, {name}, {missing}): {verdict}")
        if r.returncode != int(code.group(1)) or not said or not summary or int(summary.group(1)) == 0:
            misses.append(f"{case.name} run {number}: expected a miss and exit {code.group(1)}, got {verdict} "
                          f"({last_line(r)})")
        shutil.rmtree(scratch, ignore_errors=True)
    return misses


CASES = {"c-kit-copy-resized": kit_copy_resized, "c-lvs-port-order": lvs_port_order,
         "c-block-gates": lambda case: patched_tests_fail(case, BLOCK_TESTS),
         "c-slow-corner-proof": lambda case: patched_tests_fail(case, SLOW_CORNER_TESTS),
         "c-keeper-cut-gmin": keeper_cut_gmin, "c-case-runner-inputs": case_runner_inputs}


def main(argv: list[str]) -> int:
    sys.stdout.reconfigure(line_buffering=True)          # progress lines as they come, also into a log
    cases_dir, names = Path(argv[0]).resolve(), argv[1:]
    misses = []
    for name in names:
        case = cases_dir / name
        if name not in CASES:
            misses.append(f"{name}: no check of this runner is written for it")
        elif not (case / "README.md").is_file():
            misses.append(f"{name}: no case folder {case}")
        else:
            print(f"== case {name}")
            try:
                misses += CASES[name](case)
            except Exception as err:          # the case could not be run to its end: no verdict
                misses.append(f"{name}: the case could not run: {type(err).__name__}: {err}")
    for m in misses:
        print(f"MISS {m}")
    print(f"shared cases: {len(names)} run, {len(misses)} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
