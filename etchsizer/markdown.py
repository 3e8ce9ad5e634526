"""Reading back the tables the committed reports print (the tests check every figure in them)."""
from __future__ import annotations

from . import spec as S


def table_rows(text: str, head: str) -> list:
    """The cells of every row of the Markdown table headed `head` (its separator line skipped)."""
    if head not in text:
        raise S.SpecError(f"the report has no table headed {head}")
    rows = []
    for line in text[text.index(head):].splitlines()[2:]:
        if not line.startswith("|"):
            break
        rows.append([c.strip() for c in line.strip("|").split("|")])
    return rows
