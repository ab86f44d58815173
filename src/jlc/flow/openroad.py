"""OpenROAD and OpenSTA in batch: one Tcl script each, the log kept beside the run.

No limit in seconds (flow/run.py says why): the routers' loops are bounded by iteration
counts written in block/flow.tcl.
"""
from pathlib import Path

from .run import run

OPENROAD = "openroad"
STA = "sta"


def openroad(script: Path, cwd: Path, log: Path) -> str:
    """Plain openroad Tcl on one thread (multi-threaded placement stalls on loaded machines)."""
    return run("openroad", [OPENROAD, "-threads", "1", "-no_init", "-no_splash", "-exit", str(script)],
               cwd, log)


def sta(script: Path, cwd: Path, log: Path) -> str:
    return run("sta", [STA, "-no_init", "-no_splash", "-exit", str(script)], cwd, log)
