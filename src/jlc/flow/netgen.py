"""Magic-extracted netlist against the schematic written as source, with netgen."""
import time
from dataclasses import dataclass
from pathlib import Path

from .run import run

# The kit's setup with W and L made exact for our devices (netgen_setup.tcl says why).
SETUP = Path(__file__).with_name("netgen_setup.tcl")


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
              str(SETUP), str(report)], work, work / "netgen.log", check=False)
    text = report.read_text() if report.exists() else ""
    finals = [l for l in text.splitlines() if l.startswith("Final result")]
    verdict = finals[-1] if finals else "no 'Final result' line in the netgen report"
    # "match uniquely" is topology only: netgen reports W/L outside tolerance after it.
    if "Property errors were found" in text:
        verdict += " -- but property errors were found"
    return NetgenResult(verdict == "Final result: Circuits match uniquely.", verdict, time.monotonic() - t0)


def spice_ports_and_devices(netlist: Path, top: str) -> tuple[list[str], int]:
    """Ports of subcircuit `top` and how many device (X/M) cards it has."""
    ports, devices, inside = [], 0, False
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1] == top:
            ports, inside = w[2:], True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "XxMm":
            devices += 1
    return ports, devices


def lvs_no_devices(layout: Path, schematic: Path, top: str) -> NetgenResult:
    """Tap and fill cells: netgen has nothing to compare ("no elements"), so compare
    what there is: the same ports, distinct rails, and no device in either netlist."""
    lp, ld = spice_ports_and_devices(layout, top)
    sp, sd = spice_ports_and_devices(schematic, top)
    problems = []
    if sorted(lp) != sorted(sp):
        problems.append(f"ports differ: layout {lp} schematic {sp}")
    if ld or sd:
        problems.append(f"devices found: layout {ld} schematic {sd}")
    if len(set(lp)) != len(lp):
        problems.append("a port appears twice (rails shorted?)")
    verdict = "; ".join(problems) or f"no devices in either netlist, ports match: {' '.join(sorted(lp))}"
    return NetgenResult(not problems, verdict, 0.0)
