"""Run one EDA tool with the kit's environment, keep its log, fail with the log's tail."""
import os
import subprocess
from pathlib import Path

from .. import JlcError
from ..paths import KIT, PDK_ROOT


def kit_env() -> dict:
    env = dict(os.environ)
    # The shell may start with PDK=sky130A; the kit's .spiceinit and scripts need these.
    env.update(PDK_ROOT=str(PDK_ROOT), PDK=KIT.name, OMP_WAIT_POLICY="passive")
    return env


def run(cell: str | None, cmd: list[str], cwd: Path, log: Path, timeout: float = 900,
        check: bool = True) -> str:
    """Run cmd in cwd, write stdout+stderr to log, return the text."""
    cwd.mkdir(parents=True, exist_ok=True)
    try:
        p = subprocess.run(cmd, cwd=cwd, env=kit_env(), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise JlcError(cell, f"tool not found: {cmd[0]}")
    except subprocess.TimeoutExpired:
        raise JlcError(cell, f"{Path(cmd[0]).name} did not finish within {timeout:.0f} s")
    log.write_text(p.stdout)
    if check and p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise JlcError(cell, f"{Path(cmd[0]).name} exited {p.returncode} (log {log}):\n{tail}")
    return p.stdout
