"""Magic-extracted netlist against the hand-written schematic with netgen."""
import time
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from .run import run


@dataclass
class NetgenResult:
    match: bool
    verdict: str
    seconds: float


def lvs(layout: Path, schematic: Path, top: str, work: Path) -> NetgenResult:
    """netgen -batch lvs; the verdict is read from its report ('match uniquely')."""
    layout, schematic, work = Path(layout).resolve(), Path(schematic).resolve(), Path(work).resolve()
    report = work / f"{top}.netgen.out"
    report.unlink(missing_ok=True)
    t0 = time.monotonic()
    run(top, ["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
              str(paths.NETGEN_SETUP), str(report)], work, work / "netgen.log", timeout=300, check=False)
    text = report.read_text() if report.exists() else ""
    finals = [l for l in text.splitlines() if l.startswith("Final result")]
    verdict = finals[-1] if finals else "no 'Final result' line in the netgen report"
    return NetgenResult("Circuits match uniquely." in verdict, verdict, time.monotonic() - t0)
