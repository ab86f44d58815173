"""Run one EDA tool with the kit's environment, keep its log, fail with the log's tail.

No wall-clock limit: a check that passes or fails by seconds gives another verdict on a
slower or busier host.  Where a tool could loop, its input bounds it by a count instead
(ngspice's iteration limits in flow/ngspice.py, the routers' iteration counts in
block/flow.tcl): a count reproduces on any host, seconds do not.
"""
import os
import subprocess
from pathlib import Path

from .. import JlcError
from ..views.common import write_atomic
from ..paths import KIT, PDK_ROOT


def kit_env() -> dict:
    env = dict(os.environ)
    # The shell may start with PDK=sky130A; the kit's .spiceinit and scripts need these.
    env.update(PDK_ROOT=str(PDK_ROOT), PDK=KIT.name, OMP_WAIT_POLICY="passive")
    return env


def run(cell: str | None, cmd: list[str], cwd: Path, log: Path, check: bool = True) -> str:
    """Run cmd in cwd to its end, write stdout+stderr to log, return the text."""
    cwd.mkdir(parents=True, exist_ok=True)
    try:
        p = subprocess.run(cmd, cwd=cwd, env=kit_env(), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise JlcError(cell, f"tool not found: {cmd[0]} (`python -m jlc.flow.tools` checks every tool)")
    write_atomic(log, p.stdout)
    if check and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise JlcError(cell, f"{Path(cmd[0]).name} exited {p.returncode} (log {log}):\n{tail}")
    return p.stdout
