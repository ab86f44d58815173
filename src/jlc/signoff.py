"""The sign-off spine of one cell: draw, Magic DRC, kit DRC, both LVS, template
check, post-layout function at typ and slow; results kept as JSON in build/."""
import json
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

from . import paths, spec
from .cells.base import Cell
from .char import delay, function
from .flow import klayout, magic, netgen
from .views.cdl import cell_cdl

FUNCTION_CORNERS = spec.used("function")


def template_check(gds: Path, top: str, report: Path) -> dict:
    """Our template deck; the verdict is the report's RESULT line."""
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    # to its end, no limit in seconds (flow/run.py says why): the deck's loops are over shapes
    subprocess.run([sys.executable, str(paths.CHECKS / "template_check.py"), str(gds), top, str(report)],
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    text = report.read_text() if report.exists() else ""
    last = text.strip().splitlines()[-1] if text.strip() else "no RESULT line"
    return {"passed": last == "RESULT: PASS", "result": last,
            "violations": text.strip().splitlines()[:-1][:20]}


def results_file(cell: Cell) -> Path:
    return paths.BUILD / "results" / f"{cell.full_name}.json"


def draw(cell: Cell) -> dict:
    t0 = time.monotonic()
    m = magic.draw(cell)
    return {"magic_drc": m.drc_count, "magic_drc_why": m.drc_why, "draw_s": round(time.monotonic() - t0, 2)}


def check(cell: Cell, verilog: Path) -> dict:
    """Every check of the spine on an already drawn cell."""
    name, work = cell.full_name, paths.cell_dir(cell.full_name)
    gds = paths.gds(name)
    res: dict = {"cell": name, "sites": cell.sites, "width": cell.width, "kind": cell.kind}
    d = klayout.drc(gds, name, paths.BUILD / "drc" / name)
    res["kit_drc"] = {"errors": d.errors, "by_rule": dict(d.by_rule), "seconds": round(d.seconds, 1)}
    lvs_netlist = work / f"{name}.lvs.spice"
    n = (netgen.lvs(lvs_netlist, cell.schematic, name, work) if cell.kind == "logic"
         else netgen.lvs_no_devices(lvs_netlist, cell.schematic, name))
    res["netgen_lvs"] = {"match": n.match, "verdict": n.verdict, "seconds": round(n.seconds, 2)}
    if cell.kind == "logic":
        cdl = work / f"{name}.cdl"
        cdl.write_text(cell_cdl(cell))
        k = klayout.lvs(gds, cdl, name, paths.BUILD / "lvs" / name)
        res["kit_lvs"] = {"match": k.match, "outcome": k.outcome, "seconds": round(k.seconds, 1)}
    else:
        # KLayout extracts no circuit from a cell without devices; these cells are
        # LVS-checked by the kit inside the abutment array instead.
        res["kit_lvs"] = {"match": None, "outcome": "no devices: checked in the abutment array", "seconds": 0}
    res["template"] = template_check(gds, name, work / "template_check.txt")
    res["function"] = {}
    for c in FUNCTION_CORNERS:
        f = function.check(cell, c, verilog)
        res["function"][c] = {"passed": f.passed, "vectors": f.vectors, "detail": f.detail}
    if cell.inputs == ["A"] and cell.outputs == ["Y"]:
        res["delay"] = {c: asdict(delay.inverter_delay(cell, c)) for c in FUNCTION_CORNERS}
    return res


def passed(res: dict) -> list[str]:
    """What failed in one cell's results (empty when the cell is clean)."""
    bad = []
    if res["kit_drc"]["errors"]:
        bad.append(f"kit DRC {res['kit_drc']['errors']} errors {res['kit_drc']['by_rule']}")
    if not res["netgen_lvs"]["match"]:
        bad.append(f"netgen LVS: {res['netgen_lvs']['verdict']}")
    if res["kit_lvs"]["match"] is False:
        bad.append(f"kit LVS: {res['kit_lvs']['outcome']}")
    if not res["template"]["passed"]:
        bad.append(f"template check: {res['template']['result']}")
    for c, f in res["function"].items():
        if not f["passed"]:
            bad.append(f"function at {c}: {f['detail']}")
    return bad


def run_cell(cell: Cell, verilog: Path) -> dict:
    """Draw and check one cell (the unit of parallel work); store the results."""
    res = draw(cell)
    res.update(check(cell, verilog))
    res["failures"] = passed(res)
    out = results_file(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(out)
    return res
