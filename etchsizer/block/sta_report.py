"""OpenSTA's report text read back: the endpoint tables of report_checks (`-format end`), the latch
paths of report_checks (`-format full`: slack and time borrowing per latch data pin) and the min pulse
width table of report_check_types. The sign-off writes these reports with six decimals, so a figure
read here is OpenSTA's own to a picosecond's thousandth."""
from __future__ import annotations

import re
from dataclasses import dataclass

from .errors import BlockError

_ROW = re.compile(r"^(\S+)(?: \(([^)]*)\))?\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)$")


@dataclass(frozen=True)
class EndRow:
    """One row of an endpoint or pulse width table."""
    pin: str
    note: str            # the cell of an endpoint; 'high' or 'low' for a pulse width
    required: float
    actual: float
    slack: float


def table(text: str) -> list:
    """[EndRow] of every row of report_checks -format end or report_check_types -min_pulse_width."""
    rows = []
    for line in text.splitlines():
        m = _ROW.match(line.strip())
        if m:
            pin, note, req, act, slack, verdict = m.groups()
            row = EndRow(pin, note or "", float(req), float(act), float(slack))
            if (row.slack < 0) != (verdict == "VIOLATED"):
                raise BlockError(f"STA table row {line.strip()!r}: slack and verdict disagree")
            rows.append(row)
    return rows


@dataclass(frozen=True)
class LatchPath:
    """A latch data pin's setup path: its slack, the time it borrowed and the most it may borrow
    (the SDC's max time borrow, else what the enable's pulse width leaves)."""
    pin: str
    slack: float
    borrow: float
    borrow_max: float

    @property
    def margin(self) -> float:
        """Delay the path could still take: its slack, plus what it may still borrow."""
        return self.slack + self.borrow_max - self.borrow


def latch_paths(text: str) -> list:
    """[LatchPath] of a report_checks -format full report of latch data pins."""
    out = []
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        lines = block.splitlines()
        arrival = next((i for i, ln in enumerate(lines) if ln.strip().endswith("data arrival time")), None)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.M)
        borrow = re.search(r"^actual time borrow\s+(-?[\d.]+)", block, re.M)
        limit = re.search(r"^(?:user )?max time borrow\s+(-?[\d.]+)", block, re.M)
        pin = re.search(r"[\^v]\s+(\S+) \(", lines[arrival - 1]) if arrival else None
        if not (pin and slack and borrow and limit):
            raise BlockError(f"a latch path without pin, slack or time borrowing: {block[:300]!r}")
        out.append(LatchPath(pin.group(1), float(slack.group(1)), float(borrow.group(1)), float(limit.group(1))))
    return out
