"""The abutment array's checks: kit DRC, our template check, kit LVS in deep mode."""
import json
from concurrent.futures import ThreadPoolExecutor

from . import nproc, paths
from .cells.base import Cell
from .flow import klayout
from .layout import array
from .signoff import template_check
from .views.cdl import library_cdl


def run(cells: list[Cell]) -> dict:
    work = paths.BUILD / "array"
    gds = array.build(cells, work / f"{array.TOP}.gds")
    cdl = work / f"{array.TOP}.cdl"
    cdl.write_text(array.cdl(cells, library_cdl(cells)))
    # the three checks are processes of their own: side by side, the kit DRC on the cores the
    # other two leave (its --mp runs that many rule tables at once)
    with ThreadPoolExecutor(3) as ex:
        fd = ex.submit(klayout.drc, gds, array.TOP, work / "drc", max(2, nproc() - 2))
        ft = ex.submit(template_check, gds, array.TOP, work / "template_check.txt")
        fk = ex.submit(klayout.lvs, gds, cdl, array.TOP, work / "lvs", True)
        d, t, k = fd.result(), ft.result(), fk.result()
    res = {"top": array.TOP, "instances": len(array.placements(cells)),
           "kit_drc": {"errors": d.errors, "by_rule": dict(d.by_rule), "seconds": round(d.seconds, 1)},
           "template": t, "kit_lvs": {"match": k.match, "outcome": k.outcome, "seconds": round(k.seconds, 1)}}
    res["failures"] = ([f"array kit DRC: {d.errors} {dict(d.by_rule)}"] if d.errors else []) + \
        ([f"array template check: {t['result']}"] if not t["passed"] else []) + \
        ([f"array kit LVS: {k.outcome}"] if not k.match else [])
    out = paths.BUILD / "results" / "array.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    return res
