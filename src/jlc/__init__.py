"""jacketed-logic-cells: a guard-ringed standard-cell library for IHP SG13G2."""

import os

LIBRARY = "jlc_sg13g2"


def nproc() -> int:
    """The cores this process may use (CI parallelises with what `nproc` gives)."""
    return len(os.sched_getaffinity(0))


class JlcError(Exception):
    """A user-facing error: says which cell and what is wrong, no traceback."""

    def __init__(self, cell: str | None, message: str):
        self.cell, self.message = cell, message
        super().__init__(f"{cell}: {message}" if cell else message)

    def __reduce__(self):
        # raised in a process-pool worker: must survive pickling back to the parent
        return JlcError, (self.cell, self.message)
