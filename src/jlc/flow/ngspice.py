"""ngspice 45 with the kit's models: decks run in a folder holding the kit's .spiceinit."""
import re
from pathlib import Path

from .. import JlcError, paths, spec
from ..views.common import write_atomic
from .run import run

# A transient's error control tight enough to follow a cell's edges with no fixed small step
# (the characterization's decks): charge tolerance 1e-18 C (the default 1e-14 C is ten times
# the whole swing of a femtofarad cell node, so it bounded nothing), truncation-error factor 1
# (default 7), relative tolerance 2e-4 (default 1e-3).  Measured on jlc_inv_1 and
# jlc_clkbuf_4 tables at 1e-4 against a 0.25-0.5 ps fixed step: delay within 0.42 %,
# transition 0.58 %; 2e-4 against 1e-4 on jlc_a21oi_1's first arc: delay 0.06 %, transition
# 0.4 %, at 27 % less CPU.  reports/char_accuracy.md holds the Liberty against the reference.
LTE = ".option chgtol=1e-18 trtol=1 reltol=2e-4"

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
        write_atomic(init, text)
    # No limit in seconds (flow/run.py says why): what could loop is bounded by counts,
    # ngspice's own iteration limits, written out at its default values so that the
    # results stay bit-identical: DC operating point (itl1), DC sweep point (itl2),
    # Newton iterations per transient timepoint (itl4; past it the step shrinks, and a
    # step below ngspice's minimum aborts the run).  A count reproduces on any host,
    # seconds do not.  ngspice 45 has no total transient limit: it warns that itl5 is
    # unsupported.  The line goes after the title (a deck's first line is its title).
    limits = ".option itl1=100 itl2=50 itl4=10"
    title, _, body = deck.partition("\n")
    deck = f"{title}\n{limits}\n{body}"
    # replaced whole: a second run of the same deck never reads a half-written one
    cir = write_atomic(work / f"{name}.cir", deck)
    out = run(cell, ["ngspice", "-b", cir.name], work, work / f"{name}.log")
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
