"""The block's error type, the marker its Tcl scripts print results behind, and its progress lines."""
from __future__ import annotations

import sys
import time

from .. import spec as S

MARK = "ES>"


class BlockError(S.EtchError, RuntimeError):
    """A sign-off step of the block could not be run or trusted."""


class Progress:
    """One stderr line per finished step, with its own time and the time since the run began, so a
    user watching `make block` sees it move (stdout keeps the summary alone)."""

    def __init__(self, stream=None):
        self.start = time.monotonic()
        self.stream = stream

    def step(self, what: str, fn, *args):
        t0 = time.monotonic()
        value = fn(*args)
        self.done(what, time.monotonic() - t0)
        return value

    def done(self, what: str, seconds: float) -> None:
        stream = self.stream or sys.stderr
        print(f"block: {what} {seconds:.1f} s (elapsed {time.monotonic() - self.start:.1f} s)",
              file=stream, flush=True)
