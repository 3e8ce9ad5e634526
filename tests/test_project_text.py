"""The project's files say what was run or read, never who did it: no text claims that a deck, a
netlist or a figure was made or checked by a person ("by hand", "hand-written", "manually", ...).
Such a claim cannot be checked, and every deck and figure here is written or worked by code or
from the reference's formulas, which the file can name instead.

Every file git tracks is read (binary files skipped); this file is left out, since it holds the
phrases it looks for.
"""
import re
import subprocess
from pathlib import Path

import pytest

from etchsizer import spec as S

# Built from parts so that the phrases themselves appear nowhere else in this file.
HAND = "ha" + "nd"
PERSON_CLAIM = re.compile(
    rf"\bby {HAND}\b|\b{HAND}[- ]?(written|made|drawn|coded|built|computed|checked|worked|typed|tuned|picked)\b"
    rf"|\b{HAND} (walk|calculation|count)\b|\bmanual(ly)?\b|\bby a person\b",
    re.I)


def claims(text: str) -> list:
    """(line number, line) of every line that says a person made or checked something."""
    return [(n, line.strip()) for n, line in enumerate(text.splitlines(), 1) if PERSON_CLAIM.search(line)]


def tracked_text_files() -> list:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=S.REPO, capture_output=True, text=True, check=True).stdout
    here = Path(__file__).resolve()
    files = []
    for rel in filter(None, out.split("\0")):
        path = S.REPO / rel
        if path.resolve() == here or not path.is_file():
            continue
        data = path.read_bytes()
        if b"\0" not in data[:8192]:
            files.append((rel, data.decode("utf-8", errors="replace")))
    return files


def test_no_file_claims_a_person_made_it():
    found = [f"{rel}:{n}: {line}" for rel, text in tracked_text_files() for n, line in claims(text)]
    assert found == [], "\n".join(found)


@pytest.mark.parametrize("text", [
    f"* A deck written by {HAND}.", f"the {HAND}-written FO4 deck", f"a {HAND} written wrapper",
    f"Every figure is worked by {HAND}", f"walked through the tables by {HAND}", f"the {HAND} walk through",
    "set manually", f"{HAND}-checked figures"])
def test_each_planted_claim_is_found(text):
    assert claims(f"ok line\n{text}\n") == [(2, text)]


@pytest.mark.parametrize("text", ["a handful of FET subcircuits", "the handle of a run", "hands the runs to run()",
                                  "values the flow could be handed", "width handling", "the left-hand side"])
def test_ordinary_words_are_not_claims(text):
    assert claims(text) == []
