"""The block's error type and the marker its Tcl scripts print results behind."""
from __future__ import annotations

from .. import spec as S

MARK = "ES>"


class BlockError(S.EtchError, RuntimeError):
    """A sign-off step of the block could not be run or trusted."""
