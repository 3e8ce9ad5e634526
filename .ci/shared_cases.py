"""Run the cases kept beside the repository (../shared/cases), each as it stands, and require the
verdict its README gives. Usage: shared_cases.py CASES_DIR NAME [NAME ...]; exits 1 on any miss.

Each case is a folder with a README.md whose table names its inputs and the expected verdict.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
PY = str(REPO / ".venv" / "bin" / "python")


def table_rows(readme: Path) -> list[list[str]]:
    """The cells of every row of the README's first table, header and rule excluded."""
    rows = []
    for line in readme.read_text().splitlines():
        if not line.startswith("|"):
            if rows:
                break
            continue
        cells = [c.strip().strip("`") for c in line.strip().strip("|").split("|")]
        if all(re.fullmatch(r":?-+:?", c) for c in cells):
            continue
        rows.append(cells)
    return rows[1:]


def run(cmd: list[str], cwd: Path = REPO, **kw) -> subprocess.CompletedProcess:
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, **kw)


def kit_copy_resized(case: Path) -> list[str]:
    """Each GDS through the kit-copy check: the named kit cell reported copied, exit non-zero."""
    misses = []
    out = Path(tempfile.mkdtemp(prefix="kitcopy-"))
    for file, _made_from, expected in table_rows(case / "README.md"):
        kit_cell = re.fullmatch(r"copy of (\S+)", expected).group(1)
        r = run([PY, "-m", "etchsizer", "kitxor", str(out), str(case / file)])
        copied = [ln for ln in r.stdout.splitlines() if f": COPY OF {kit_cell} " in ln]
        verdict = f"exit {r.returncode}, {'names' if copied else 'does not name'} {kit_cell} as copied"
        print(f"  {file}: {verdict}")
        if r.returncode == 0 or not copied:
            misses.append(f"{case.name}/{file}: {verdict}")
    shutil.rmtree(out, ignore_errors=True)
    return misses


LVS_WITH_SCHEMATIC = """
import sys
from pathlib import Path
from etchsizer import cells as C
from etchsizer.layout import stick as L
from etchsizer.signoff import lvs
cell = next(c for c in C.all_cells() if c.name == sys.argv[1])
work = Path(sys.argv[3])
r = lvs.lvs(cell, L.write_gds(cell, work / f"{cell.name}.gds"), work, schematic=Path(sys.argv[2]))
print(r.line())
sys.exit(0 if r.ok else 1)
"""


def lvs_port_order(case: Path) -> list[str]:
    """Each schematic file as the named cell's LVS reference against its drawn layout: must fail."""
    misses = []
    for file, change, expected in table_rows(case / "README.md"):
        cell = re.search(r"\b(\w+__\w+)\b", change).group(1)
        work = Path(tempfile.mkdtemp(prefix="lvsport-"))
        r = run([PY, "-c", LVS_WITH_SCHEMATIC, cell, str(case / file), str(work)])
        verdict = "fail" if r.returncode == 1 else ("match" if r.returncode == 0 else f"error {r.returncode}")
        print(f"  {file} ({cell}): LVS {verdict}")
        if verdict != expected:
            misses.append(f"{case.name}/{file}: LVS {verdict}, expected {expected}: "
                          f"{(r.stdout + r.stderr).strip()[-300:]}")
        shutil.rmtree(work, ignore_errors=True)
    return misses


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


def patched_tests_fail(case: Path, tests: list[str]) -> list[str]:
    """Each deliberate test bug (*.patch) on a scratch copy of its own: the patch must apply and the
    test modules must then fail (pytest exit 1; -x stops at the first failure)."""
    misses = []
    patches = sorted(case.glob("*.patch"))
    copies = {p: scratch_copy(Path(tempfile.mkdtemp(prefix=f"{p.stem}-")) / "p") for p in patches}   # all first
    for patch in patches:
        copy = copies[patch]
        work = copy.parent
        applied = run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy)
        if applied.returncode != 0:
            misses.append(f"{case.name}/{patch.name}: does not apply: "
                          f"{(applied.stdout + applied.stderr).strip()[-300:]}")
            continue
        r = run([PY, "-m", "pytest", "-x", "-q", "-p", "no:cacheprovider", *tests], cwd=copy)
        # a test that failed, or one whose fixture raised; not a module that could not be collected
        failed = [ln for ln in r.stdout.splitlines() if ln.startswith("FAILED ")
                  or (ln.startswith("ERROR ") and "::" in ln.split()[1])]
        tail = r.stdout.strip().splitlines()[-1:] or ["(no output)"]
        print(f"  {patch.name}: pytest exit {r.returncode}: {failed[0] if failed else tail[0]}")
        if r.returncode != 1 or not failed:
            misses.append(f"{case.name}/{patch.name}: the tests did not fail (pytest exit {r.returncode}: "
                          f"{tail[0]})")
        shutil.rmtree(work, ignore_errors=True)
    return misses


SLOW_CORNER_TESTS = ["tests/test_latch_vectors.py", "tests/test_latch_faults.py", "tests/test_verilog.py"]
BLOCK_TESTS = ["tests/test_block.py"]

CASES = {"c-kit-copy-resized": kit_copy_resized, "c-lvs-port-order": lvs_port_order,
         "c-block-gates": lambda case: patched_tests_fail(case, BLOCK_TESTS),
         "c-slow-corner-proof": lambda case: patched_tests_fail(case, SLOW_CORNER_TESTS)}


def main(argv: list[str]) -> int:
    sys.stdout.reconfigure(line_buffering=True)          # progress lines as they come, also into a log
    cases_dir, names = Path(argv[0]).resolve(), argv[1:]
    misses = []
    for name in names:
        case = cases_dir / name
        if not (case / "README.md").is_file():
            misses.append(f"{name}: no case folder {case}")
            continue
        print(f"== case {name}")
        misses += CASES[name](case)
    for m in misses:
        print(f"MISS {m}")
    print(f"shared cases: {len(names)} run, {len(misses)} missed")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
