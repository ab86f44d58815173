"""Magic-extracted netlist against the schematic written as source, with netgen.

netgen pairs top-level ports by name, so it passes a schematic whose .subckt line lists two
ports swapped.  Every positional instance line (the block CDL, the benches, a user's
netlister) would then wire one pin to the other's net: the port order is compared here too.
The layout's order is the reference: Magic numbers the ports in the cell's pin order
(layout/render.py, cml/layout), the order the LEF and Verilog views write.
"""
import time
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError
from .run import run

# The kit's setup with W and L made exact for our devices (netgen_setup.tcl says why).
SETUP = Path(__file__).with_name("netgen_setup.tcl")
MATCH = "Final result: Circuits match uniquely."


@dataclass
class NetgenResult:
    match: bool
    verdict: str
    seconds: float


def read_report(report: Path, top: str | None = None) -> tuple[bool, str]:
    """(match, verdict) of a netgen LVS report: its last 'Final result' line.  A missing
    report, or one without that line (netgen stopped on a netlist it could not read, or the
    report was cut short), is a JlcError naming the file: no verdict is never a pass."""
    report = Path(report)
    if not report.is_file():
        raise JlcError(top, f"netgen wrote no report: {report} is missing")
    text = report.read_text(errors="replace")
    finals = [l.strip() for l in text.splitlines() if l.startswith("Final result")]
    if not finals:
        raise JlcError(top, f"no 'Final result' line in the netgen report {report}")
    verdict = finals[-1]
    # "match uniquely" is topology only: netgen reports W/L outside tolerance after it.
    if "Property errors were found" in text:
        verdict += " -- but property errors were found"
    return verdict == MATCH, verdict


def lvs(layout: Path, schematic: Path, top: str, work: Path) -> NetgenResult:
    """netgen -batch lvs, its verdict read from its report, and the schematic's port order
    compared with the layout's."""
    layout, schematic, work = Path(layout).resolve(), Path(schematic).resolve(), Path(work).resolve()
    report = work / f"{top}.netgen.out"
    report.unlink(missing_ok=True)
    t0 = time.monotonic()
    run(top, ["netgen", "-batch", "lvs", f"{layout} {top}", f"{schematic} {top}",
              str(SETUP), str(report)], work, work / "netgen.log", check=False)
    try:
        match, verdict = read_report(report, top)
    except JlcError as e:
        raise JlcError(top, f"{e.message} (log {work / 'netgen.log'})") from None
    lp, sp = subckt_ports(layout, top), subckt_ports(schematic, top)
    if lp != sp:
        match, verdict = False, f"{verdict} -- but {order_differs(lp, sp)}"
    return NetgenResult(match, verdict, time.monotonic() - t0)


def order_differs(layout_ports: list[str], schematic_ports: list[str]) -> str:
    return (f"the ports differ in order or name: layout {' '.join(layout_ports)}, "
            f"schematic {' '.join(schematic_ports)}")


def _cards(netlist: Path, top: str) -> list[list[str]]:
    """The cards of a SPICE file as word lists, '+' continuation lines joined."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise JlcError(top, f"no netlist at {netlist}")
    cards: list[list[str]] = []
    for line in netlist.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].startswith("+") and cards:
            cards[-1] += [x for x in [w[0][1:], *w[1:]] if x]
        else:
            cards.append(w)
    return cards


def spice_ports_and_devices(netlist: Path, top: str) -> tuple[list[str], int]:
    """Ports of subcircuit `top` in their order and how many device (X/M) cards it has.
    A file without `.subckt top` is a JlcError naming it (two such files would otherwise
    agree on no ports)."""
    ports, devices, inside, found = [], 0, False, False
    for w in _cards(netlist, top):
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == top:
            ports, inside, found = w[2:], True, True
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "XxMm":
            devices += 1
    if not found:
        raise JlcError(top, f"no '.subckt {top}' line in {netlist}")
    return ports, devices


def subckt_ports(netlist: Path, top: str) -> list[str]:
    return spice_ports_and_devices(netlist, top)[0]


def lvs_no_devices(layout: Path, schematic: Path, top: str) -> NetgenResult:
    """Tap and fill cells: netgen has nothing to compare ("no elements"), so compare
    what there is: the same ports in the same order, distinct rails, and no device in
    either netlist."""
    lp, ld = spice_ports_and_devices(layout, top)
    sp, sd = spice_ports_and_devices(schematic, top)
    problems = []
    if lp != sp:
        problems.append(order_differs(lp, sp))
    if ld or sd:
        problems.append(f"devices found: layout {ld} schematic {sd}")
    if len(set(lp)) != len(lp):
        problems.append("a port appears twice (rails shorted?)")
    verdict = "; ".join(problems) or f"no devices in either netlist, ports match in order: {' '.join(lp)}"
    return NetgenResult(not problems, verdict, 0.0)
