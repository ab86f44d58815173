"""A real block: the jlc cells timed by OpenSTA, placed and routed by OpenROAD on our
rows, merged into GDS and checked with the kit's DRC and LVS; the same netlist on the
kit's sg13g2_stdcell for comparison.  `jlc block` runs it; reports/block.md shows it.
"""
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import JlcError, cells, paths
from ..flow import klayout
from ..flow.openroad import sta
from ..views.common import write_atomic
from . import checks, gds, netlist, pnr

TOP = "jlc_block"
CASES = paths.ROOT / "tests" / "cases"
NETLIST = CASES / f"{TOP}.v"
SDC = CASES / f"{TOP}.sdc"
SINKS = [f"u_gate_{i}/A" for i in range(4)]      # the clock gates the tree drives
DATA_INPUTS = ["en[*]", "d[*]", "s"]


def work_dir() -> Path:
    return paths.BUILD / "block"


def sta_check(corner: str, lib: Path, work: Path) -> dict:
    """Item 1: OpenSTA reads one Liberty corner, links, reports timing, with no warning."""
    script = write_atomic(work / f"sta_{corner}.tcl", "\n".join([
        f"set liberty {{{lib}}}", f"set netlist {{{NETLIST}}}", f"set top {TOP}",
        f"set sdc {{{SDC}}}", f"source {{{Path(__file__).with_name('sta.tcl')}}}", ""]))
    sta(script, work, work / f"sta_{corner}.log")
    return {"corner": corner, "failures": checks.sta_clean(work / f"sta_{corner}.log")}


def row_cells_in_netlist() -> list[str]:
    used = netlist.masters(NETLIST)
    return [f"{c.full_name} is not in {NETLIST.name}" for c in cells.all_cells()
            if c.kind == "logic" and c.full_name not in used]


def place_and_route(work: Path) -> tuple[dict, dict]:
    """Ours and the kit's, side by side (each OpenROAD on one thread)."""
    kit_v = write_atomic(work / f"{TOP}_kit_cells.v", netlist.to_kit(NETLIST.read_text()))
    with ThreadPoolExecutor(2) as ex:
        o = ex.submit(pnr.run, pnr.ours(), NETLIST, SDC, TOP, SINKS, DATA_INPUTS, work / "ours")
        k = ex.submit(pnr.run, pnr.kit(), kit_v, SDC, TOP, SINKS, DATA_INPUTS, work / "kit")
        return o.result(), k.result()


def block_cdl(block_cdl_path: Path, out: Path) -> Path:
    """write_cdl's block netlist joined with our cell CDL (the cells first)."""
    cell_cdl = pnr.ours().cdl.read_text()
    return write_atomic(out, cell_cdl + "\n" + Path(block_cdl_path).read_text())


def signoff(gds_path: Path, cdl: Path, work: Path, mp: int = 2) -> tuple:
    """Kit DRC (no density) and deep LVS, in parallel; verdicts from their reports."""
    with ThreadPoolExecutor(2) as ex:
        d = ex.submit(klayout.drc, gds_path, TOP, work / "drc", mp)
        v = ex.submit(klayout.lvs, gds_path, cdl, TOP, work / "lvs", True)
        return d.result(), v.result()


def run(report: bool = True, log=print) -> dict:
    """The whole block flow; returns the results with a list of failures."""
    work, t0 = work_dir(), time.monotonic()
    step = lambda msg: log(f"block: {msg} ({time.monotonic() - t0:.0f} s)")
    fails = row_cells_in_netlist()
    res = {"top": TOP, "sta": [sta_check(c, p, work / "sta") for c, p in pnr.ours().liberty.items()]}
    fails += [f for s in res["sta"] for f in s["failures"]]
    step(f"OpenSTA on the netlist: {'clean' if not fails else 'FAIL'}")
    ours, kit = place_and_route(work)
    res.update(ours=ours, kit=kit)
    def_path = Path(ours["def"])          # the checkers name it in what they report
    fails += [f"{r['library']}: {r['route_violations']} router violations"
              for r in (ours, kit) if r["route_violations"]]
    res["tap_policy"] = checks.tap_policy(def_path, pnr.ours().cell_lef)
    res["missing_cells"] = checks.every_row_cell(def_path)
    fails += res["tap_policy"] + res["missing_cells"]
    res["taps"] = sum(c.master == "jlc_tap" for c in checks.components(def_path))
    step(f"placed and routed: {ours['route_violations']} violations (kit {kit['route_violations']}), "
         f"{res['taps']} taps")
    merged = gds.merge(Path(ours["def"]), pnr.ours().cell_lef, cells.all_cells(), work / f"{TOP}.gds")
    cdl = block_cdl(Path(ours["cdl"]), work / f"{TOP}.cdl")
    d, v = signoff(merged, cdl, work)
    res["kit_drc"] = {"errors": d.errors, "by_rule": dict(d.by_rule), "seconds": round(d.seconds, 1)}
    res["kit_lvs"] = {"match": v.match, "outcome": v.outcome, "seconds": round(v.seconds, 1)}
    fails += ([f"kit DRC: {d.errors} {dict(d.by_rule)}"] if d.errors else []) + \
        ([f"kit LVS: {v.outcome}"] if not v.match else [])
    step(f"kit DRC {d.errors}, kit LVS {v.outcome}")
    res["failures"], res["seconds"] = fails, round(time.monotonic() - t0, 1)
    write_atomic(paths.BUILD / "results" / "block.json", json.dumps(res, indent=1))
    if report:
        from .report import write
        step(f"wrote {write(res).relative_to(paths.ROOT)}")
    return res
