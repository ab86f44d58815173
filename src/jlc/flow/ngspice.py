"""ngspice 45 with the kit's models: decks run in a folder holding the kit's .spiceinit."""
import os
import re
import threading
from pathlib import Path

from .. import JlcError, paths, spec
from .run import run

# The kit's corner names -> ngspice model section, supply and temperature (from the spec).
CORNERS = {n: (c.mos, c.vdd, c.temperature) for n, c in spec.corners().items()}


def corner(name: str) -> tuple[str, float, float]:
    c = spec.corner(name)
    return c.mos, c.vdd, c.temperature


def simulate_text(cell: str, deck: str, work: Path, name: str) -> str:
    """Run `deck` in batch in `work` (beside the kit's .spiceinit); return its output."""
    work.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit as it ships, plus one thread: the same sums in the same order
    # every run (bit-identical tables), and no oversubscription when cells run in parallel
    # Several decks of one cell (its corners) share `work` and start at once: replace the
    # file atomically, so no ngspice ever reads a half-written one
    init, text = work / ".spiceinit", paths.SPICEINIT.read_text() + "\nset num_threads=1\n"
    if not init.exists() or init.read_text() != text:
        tmp = work / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(text)
        tmp.replace(init)
    (work / f"{name}.cir").write_text(deck)
    out = run(cell, ["ngspice", "-b", f"{name}.cir"], work, work / f"{name}.log", timeout=1800)
    if re.search(r"^\s*Error", out, re.M | re.I) or "simulation(s) aborted" in out:
        raise JlcError(cell, f"ngspice reported an error (log {work / (name + '.log')})")
    return out


def simulate(cell: str, deck: str, work: Path, name: str) -> dict[str, float]:
    """Run `deck` in batch; return its .meas results by (lower-case) name."""
    out = simulate_text(cell, deck, work, name)
    meas = {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    failed = re.findall(r"^\s*(\w+)\s*=\s*failed", out, re.M) + re.findall(r"meas\w*\s+(\w+)\s+failed", out, re.I)
    if failed:
        raise JlcError(cell, f"ngspice measurement(s) failed: {', '.join(failed)} (log {work / (name + '.log')})")
    return meas
