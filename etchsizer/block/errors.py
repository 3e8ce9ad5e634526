"""The block's error type and the marker its Tcl scripts print results behind."""

MARK = "ES>"


class BlockError(RuntimeError):
    """A sign-off step of the block could not be run or trusted."""
