"""Progress lines of long steps (the block flow, characterisation, the report): one line on stderr
per finished piece, with its own time and the time since the step began; stdout keeps results."""
from __future__ import annotations

import sys
import threading
import time


class Progress:
    def __init__(self, step: str, stream=None):
        self.step_name = step
        self.start = time.monotonic()
        self.stream = stream
        self._lock = threading.Lock()          # characterisation reports from worker threads

    def elapsed(self) -> float:
        return time.monotonic() - self.start

    def done(self, what: str, seconds: float) -> None:
        with self._lock:
            print(f"{self.step_name}: {what} {seconds:.1f} s (elapsed {self.elapsed():.1f} s)",
                  file=self.stream or sys.stderr, flush=True)

    def step(self, what: str, fn, *args):
        """Run fn(*args), then report it by name with the time it took."""
        t0 = time.monotonic()
        value = fn(*args)
        self.done(what, time.monotonic() - t0)
        return value
