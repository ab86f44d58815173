"""The sign-off spine of one cell: draw, Magic DRC, kit DRC, both LVS, template
check, post-layout function at typ and slow; results kept as JSON in build/."""
import json
import re
import subprocess
import sys
import time
from dataclasses import asdict
from pathlib import Path

from . import JlcError, paths, spec
from .cells.base import Cell
from .char import delay, function
from .flow import klayout, magic, netgen
from .views.cdl import cell_cdl

FUNCTION_CORNERS = spec.used("function")


def template_check(gds: Path, top: str, report: Path) -> dict:
    """Our template deck; the verdict is the report's RESULT line (template_verdict)."""
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    # to its end, no limit in seconds (flow/run.py says why): the deck's loops are over shapes
    p = subprocess.run([sys.executable, str(paths.CHECKS / "template_check.py"), str(gds), top, str(report)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    if p.returncode not in (0, 1):
        # exit 2: the deck could not run (it names the GDS and the cell); anything else a crash
        tail = "\n".join(p.stdout.strip().splitlines()[-5:])
        raise JlcError(top, f"template deck on {gds} exited {p.returncode}, no verdict:\n{tail}")
    try:
        return template_verdict(report, p.returncode)
    except JlcError as e:
        raise JlcError(top, e.message) from None


def template_verdict(report: Path, returncode: int | None = None) -> dict:
    """The template deck's report read: one 'TPL.<rule> ...' line per violation, then
    'RESULT: PASS' or 'RESULT: FAIL <n>' with n the count of those lines (and the deck's
    exit code, where given, saying the same).  A report that is missing or breaks that form
    is a check that did not run: a JlcError naming the report (and the line)."""
    if not report.is_file():
        raise JlcError(None, f"no template deck report {report}")
    lines = report.read_text().splitlines()
    last = lines[-1].strip() if lines else ""
    m = re.fullmatch(r"RESULT: (PASS|FAIL (\d+))", last)
    if not m:
        raise JlcError(None, f"{report}:{len(lines)}: no RESULT line at the end of the template deck report"
                             + (f" (last line {last!r})" if last else " (empty)"))
    violations = lines[:-1]
    for n, line in enumerate(violations, 1):
        if not re.match(r"TPL\.\w+ ", line):
            raise JlcError(None, f"{report}:{n}: not a template deck violation: {line!r}")
    count = 0 if m.group(1) == "PASS" else int(m.group(2))
    if count != len(violations) or (m.group(1) == "FAIL" and count == 0):
        raise JlcError(None, f"{report}:{len(lines)}: {last!r} but {len(violations)} violation lines")
    if returncode is not None and returncode != (0 if count == 0 else 1):
        raise JlcError(None, f"{report}: {last!r} but the deck exited {returncode}")
    return {"passed": count == 0, "result": last, "violations": violations[:20]}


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
