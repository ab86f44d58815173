"""The kit's KLayout DRC and LVS, with verdicts read from their reports.

run_lvs.py can exit 0 on a mismatch and run_drc.py's exit code says nothing about
which rules fired, so both verdicts come from the files they write.
"""
import re
import shutil
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import JlcError, paths
from .run import run


@dataclass
class DrcResult:
    errors: int
    by_rule: Counter = field(default_factory=Counter)
    seconds: float = 0.0
    report: Path | None = None


def report_items(lyrdb: Path) -> list[ET.Element]:
    """The <item> elements of a KLayout report database.  A report that is missing, does not
    parse or has no <items> element (the kit's DRC writes one, empty when it is clean) is a
    check that did not run: a JlcError naming the file, never zero violations."""
    lyrdb = Path(lyrdb)
    try:
        root = ET.parse(lyrdb).getroot()
    except FileNotFoundError:
        raise JlcError(None, f"no DRC report {lyrdb}")
    except ET.ParseError as e:
        line, col = e.position
        raise JlcError(None, f"{lyrdb}:{line}: the DRC report does not parse (column {col}: {e})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise JlcError(None, f"{lyrdb}: the DRC report has no <items> element (<{root.tag}> at its root)")
    out = items.findall("item")
    for i in out:
        if not i.findtext("category", "").strip("'"):
            raise JlcError(None, f"{lyrdb}: a DRC item names no rule (category)")
    return out


def drc_violations(lyrdb: Path) -> Counter:
    """Violations per rule in a KLayout report database."""
    return Counter(i.findtext("category", "").strip("'") for i in report_items(lyrdb))


def drc_items(lyrdb: Path) -> list[tuple[str, str, list[float]]]:
    """Every violation of a KLayout report database: (rule, the cell it is reported in, the x
    coordinates of its marker in that cell)."""
    out = []
    for i in report_items(lyrdb):
        text = " ".join(v.text or "" for v in i.iter("value"))
        xs = [float(x) for x in re.findall(r"\(?(-?\d+(?:\.\d+)?(?:e-?\d+)?),-?\d", text)]
        out.append((i.findtext("category", "").strip("'"), i.findtext("cell", "").strip(), xs))
    return out


def per_cell(items: list[tuple[str, str, list[float]]], slots: dict[str, tuple[float, float]],
             top: str) -> dict[str, Counter]:
    """Violations per cell of a gallery (array.gallery): those reported in a cell are that
    cell's; those reported in the top go to the slot their marker lies in.  A marker in no
    slot, or spanning two, is an error naming it (never dropped)."""
    out = {c: Counter() for c in slots}
    for rule, cell, xs in items:
        if cell in slots:
            out[cell][rule] += 1
            continue
        hit = {c for c, (x0, x1) in slots.items() for x in xs if x0 - 1e-6 <= x <= x1 + 1e-6}
        if cell != top or len(hit) != 1:
            raise JlcError(top, f"kit DRC marker {rule} in {cell or 'no cell'} at x {xs} lies in "
                                f"{len(hit)} cell slots of the gallery")
        out[hit.pop()][rule] += 1
    return out


def drc(gds: Path, top: str, run_dir: Path, mp: int = 1) -> DrcResult:
    """Kit run_drc.py --no_density on `top` of `gds`; errors counted from the .lyrdb."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    t0 = time.monotonic()
    run(top, [paths.KIT_PYTHON, str(paths.KIT_DRC), f"--path={gds}", f"--topcell={top}",
              f"--run_dir={run_dir}", "--no_density", f"--mp={mp}"],
        run_dir.parent, run_dir.parent / f"{run_dir.name}.log", check=False)
    dt = time.monotonic() - t0
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise JlcError(top, f"kit DRC wrote no report (log {run_dir.parent / (run_dir.name + '.log')})")
    try:
        by_rule = drc_violations(reports[0])
    except JlcError as e:
        raise JlcError(top, e.message) from None
    return DrcResult(sum(by_rule.values()), by_rule, dt, reports[0])


@dataclass
class LvsResult:
    match: bool
    outcome: str
    seconds: float = 0.0


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path, deep: bool = False) -> LvsResult:
    """Kit run_lvs.py; the verdict is the 'Outcome' line of its log, not the exit code."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    t0 = time.monotonic()
    cmd = [paths.KIT_PYTHON, str(paths.KIT_LVS), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}"]
    if deep:
        cmd.append("--run_mode=deep")
    log = run_dir.parent / f"{run_dir.name}.log"
    run(top, cmd, run_dir.parent, log, check=False)
    try:
        outcome = lvs_outcome(log)
    except JlcError as e:
        raise JlcError(top, e.message) from None
    return LvsResult("PASS" in outcome and "netlists match" in outcome, outcome, time.monotonic() - t0)


def lvs_outcome(log: Path) -> str:
    """The text of the 'Outcome' line of a run_lvs.py log.  A log that is missing, or has
    no such line (the run stopped before comparing), is an LVS that did not run: a JlcError
    naming the log, never a verdict."""
    log = Path(log)
    if not log.is_file():
        raise JlcError(None, f"no kit LVS log {log}")
    for n, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if re.search(r"\|\s*Outcome\s*\|", line):
            m = re.search(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|", line)
            if not m or not m.group(1):
                raise JlcError(None, f"{log}:{n}: the kit LVS Outcome line does not parse: {line.strip()!r}")
            return m.group(1)
    raise JlcError(None, f"{log}: no Outcome line in the kit LVS log (the run stopped before comparing)")
