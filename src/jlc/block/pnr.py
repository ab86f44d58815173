"""One place-and-route run (flow.tcl in OpenROAD) and what it reports.

The same flow places our library on its 5.04 um rows and the kit's sg13g2_stdcell on
its 3.78 um rows; a Library says which views, site, rails, taps and fillers to use.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, LIBRARY, paths, spec
from ..flow.openroad import openroad
from ..views.common import write_atomic

FLOW_TCL = Path(__file__).with_name("flow.tcl")
TECH_LEF = paths.KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
KIT_REF = paths.KIT / "libs.ref/sg13g2_stdcell"
CORNERS = spec.used("block")
CORE_UTIL = 40        # % : room for the policy taps and for every filler size
MARGIN = 4.0          # um core-to-die: the rings' half sides and NWell reach past the row ends


@dataclass
class Library:
    name: str
    cell_lef: Path
    liberty: dict[str, Path]
    cdl: Path
    site: str
    rail_w: float               # Metal1 followpin width = the cells' rail width
    tap_master: str             # "" : no tap cells (the kit's cells tie their own wells)
    fillers: tuple[str, ...]


def ours() -> Library:
    v = paths.VIEWS
    from .. import template as T
    return Library(LIBRARY, v / "lef" / f"{LIBRARY}.lef",
                   {c: v / "lib" / f"{LIBRARY}_{c}.lib" for c in CORNERS},
                   v / "cdl" / f"{LIBRARY}.cdl", T.SITE_NAME, T.RAIL_W, "jlc_tap",
                   ("jlc_fill_4", "jlc_fill_2", "jlc_fill_1"))


def kit() -> Library:
    return Library("sg13g2_stdcell", KIT_REF / "lef/sg13g2_stdcell.lef",
                   {c: KIT_REF / f"lib/sg13g2_stdcell_{c}.lib" for c in CORNERS},
                   KIT_REF / "cdl/sg13g2_stdcell.cdl", "CoreSite", 0.44, "",
                   ("sg13g2_fill_8", "sg13g2_fill_4", "sg13g2_fill_2", "sg13g2_fill_1"))


def tcl_list(items) -> str:
    return "{" + " ".join(f"{{{i}}}" for i in items) + "}"


def config(lib: Library, netlist: Path, sdc: Path, top: str, sinks: list[str],
           data_inputs: list[str], out: Path) -> str:
    """The variables flow.tcl reads, then the flow itself."""
    from .. import template as T
    for f in (TECH_LEF, lib.cell_lef, lib.cdl, netlist, sdc, *lib.liberty.values()):
        if not Path(f).exists():
            raise JlcError(top, f"missing input {f}")
    libs = " ".join(f"{c} {{{p}}}" for c, p in lib.liberty.items())
    return "\n".join([
        f"set tech_lef {{{TECH_LEF}}}", f"set cell_lefs {tcl_list([lib.cell_lef])}",
        f"set libs {{{libs}}}", f"set netlist {{{netlist}}}", f"set sdc {{{sdc}}}",
        f"set top {top}", f"set site {lib.site}", f"set rail_w {lib.rail_w}",
        f"set core_util {CORE_UTIL}", f"set place_density 0.5", f"set margin {MARGIN}",
        f"set strap_pitch 20", f"set tap_master {{{lib.tap_master}}}",
        f"set tap_run_max {T.FILL_RUN_MAX}", f"set filler_masters {tcl_list(lib.fillers)}",
        f"set cell_cdls {{{lib.cdl}}}", f"set data_inputs {tcl_list(data_inputs)}",
        f"set sinks {tcl_list(sinks)}", f"set out_dir {{{out}}}",
        f"source {{{FLOW_TCL}}}", ""])


def run(lib: Library, netlist: Path, sdc: Path, top: str, sinks: list[str],
        data_inputs: list[str], work: Path) -> dict:
    """Place and route `top` in work/; return the parsed results."""
    work.mkdir(parents=True, exist_ok=True)
    script = write_atomic(work / "run.tcl", config(lib, netlist, sdc, top, sinks, data_inputs, work))
    log = openroad(script, work, work / "openroad.log")
    return {"library": lib.name, **floorplan(work / f"{top}.def", lib), "def": str(work / f"{top}.def"), "cdl": str(work / f"{top}.cdl"),
            "route_violations": route_violations(work / "route_drc.rpt", log),
            "design_area": design_area(log, work / "openroad.log"),
            "global_route_um": wire_length(log, work / "openroad.log"),
            "timing": {c: timing(work / f"sta_{c}.txt", clock_fall_edge(sdc)) for c in lib.liberty}}


def clock_fall_edge(sdc: Path) -> float:
    """When the clock falls (ns): its -waveform's second value, else half its -period."""
    text = sdc.read_text()
    wave = re.search(r"create_clock[^\n]*-waveform\s*\{\s*[-\d.]+\s+([-\d.]+)\s*\}", text)
    period = re.search(r"create_clock[^\n]*-period\s+([\d.]+)", text)
    if not (wave or period):
        raise JlcError("timing", f"no create_clock -period in {sdc}")
    return float(wave.group(1)) if wave else float(period.group(1)) / 2


def route_violations(rpt: Path, log: str) -> int:
    """Violations listed in the router's DRC report (an empty report = none)."""
    if "jlc-block: detailed route:" not in log or not rpt.exists():
        raise JlcError("openroad", "detailed routing did not finish (no router report)")
    return len(re.findall(r"^\s*violation type:", rpt.read_text(), re.M))


def design_area(log: str, where: Path | str = "the log") -> dict:
    m = re.findall(r"Design area ([\d.]+) \S+ (\d+)% utilization", log)
    if not m:
        raise JlcError("openroad", f"no 'Design area' line in {where}")
    return {"cell_um2": float(m[-1][0]), "utilization_pct": int(m[-1][1])}


def wire_length(log: str, where: Path | str = "the log") -> float:
    """The global router's total wire length (the detailed router prints none at -verbose 0)."""
    m = re.findall(r"GRT-0018\] Total wirelength: ([\d.]+) um", log)
    if not m:
        raise JlcError("openroad", f"no 'Total wirelength' line from the global router in {where}")
    return float(m[-1])


def path_numbers(path: str, where: Path | str = "the timing report") -> dict:
    """One report_checks path: its slack, clock network delay at launch, and the delay
    from the launching event (clock edge or input external delay) to the endpoint."""
    num = lambda pat: re.search(pat, path, re.M)
    slack = num(r"^\s*(-?[\d.]+)\s+slack")
    arrival = num(r"^\s+(-?[\d.]+)\s+data arrival time")       # the first one: the time column
    edge = num(r"^\s*-?[\d.]+\s+(-?[\d.]+)\s+clock \w+ \((?:rise|fall) edge\)")
    launch = num(r"^\s*-?[\d.]+\s+(-?[\d.]+)\s+[\^v]? ?input external delay") or \
        num(r"^\s*-?[\d.]+\s+(-?[\d.]+)\s+clock network delay")
    if not (slack and arrival and edge):
        raise JlcError("timing", f"unreadable path report in {where}:\n{path[:400]}")
    start = float(launch.group(1)) if launch and "input external" in launch.group(0) else float(edge.group(1))
    return {"slack": float(slack.group(1)), "arrival": float(arrival.group(1)),
            "from_edge": round(float(arrival.group(1)) - float(edge.group(1)), 4),
            "from_launch": round(float(arrival.group(1)) - start, 4)}


def sink_arrivals(text: str, rpt: Path) -> dict[str, tuple[float, float]]:
    """report_arrival at each sink: max arrival for a rising and a falling clock edge."""
    sinks = {}
    for name, body in re.findall(r"^sink (\S+)\n((?:\(.*\n)+)", text, re.M):
        rise = re.search(r"\(\w+ \^\) r [-\d.]+:([-\d.]+)", body)
        fall = re.search(r"\(\w+ v\) r [-\d.:]+ f [-\d.]+:([-\d.]+)", body)
        if not (rise and fall):
            raise JlcError("timing", f"no clock arrival at sink {name} in {rpt}")
        sinks[name] = (float(rise.group(1)), float(fall.group(1)))
    if not sinks:
        raise JlcError("timing", f"no sink arrivals in {rpt}")
    return sinks


def timing(rpt: Path, fall_edge: float = 0.0) -> dict:
    """Worst path, worst data path (inputs to outputs) and the clock skew over the sinks."""
    text = rpt.read_text()
    paths_ = [p for p in text.split("Startpoint:")[1:]]
    if len(paths_) < 2:
        raise JlcError("timing", f"incomplete timing report {rpt}")
    worst, data = path_numbers(paths_[0], rpt), path_numbers(paths_[1], rpt)
    sinks = sink_arrivals(text, rpt)
    spread = lambda k: max(v[k] for v in sinks.values()) - min(v[k] for v in sinks.values())
    return {"worst_slack_ns": worst["slack"], "worst_endpoint": paths_[0].split("Endpoint: ")[1].split()[0],
            "worst_from_clock_edge_ns": worst["from_edge"],
            "data_delay_ns": data["from_launch"], "data_slack_ns": data["slack"],
            "sink_rise_ns": {k: v[0] for k, v in sinks.items()},
            "insertion_rise_ns": max(v[0] for v in sinks.values()),
            "insertion_fall_ns": round(max(v[1] for v in sinks.values()) - fall_edge, 4),
            # what rise/fall-matched buffers are for: a clock edge's delay should not
            # depend on its direction (duty-cycle distortion at the sinks)
            "rise_fall_diff_ps": round(1000 * max(abs(v[0] - (v[1] - fall_edge)) for v in sinks.values()), 1),
            "skew_rise_ps": round(1000 * spread(0), 1), "skew_fall_ps": round(1000 * spread(1), 1)}

def floorplan(def_path: Path, lib: Library) -> dict:
    """Die size, rows and instance counts from the routed DEF."""
    from .checks import components, dbu, rows
    text = def_path.read_text()
    unit = dbu(text)
    m = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
    if not m:
        raise JlcError("openroad", f"no DIEAREA in {def_path}")
    x0, y0, x1, y1 = (int(v) / unit for v in m.groups())
    comps = components(text)
    fill = sum(c.master in lib.fillers for c in comps)
    taps = sum(c.master == lib.tap_master for c in comps)
    return {"die_um": [round(x1 - x0, 2), round(y1 - y0, 2)], "rows": len(rows(text)),
            "cells": len(comps) - fill - taps, "taps": taps, "fillers": fill}
