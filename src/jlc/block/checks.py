"""The block's checkers, each reading a tool's output file: OpenSTA log, routed DEF.

Each returns a list of failures (empty = pass), so that a damaged input shows
what is wrong instead of a bare False.  Each takes the file's text or its path; given the
path, every failure and error names the file (and the line where there is one), and a
missing file is a failure too.  What a checker cannot read it does not pass: a report
section that is missing, or a line it does not know, is a failure or a JlcError.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, cells
from .. import template as T

WARNING = re.compile(r"warning|error", re.I)
# The lines of `report_checks` (block/sta.tcl): a path's head, its table's header and
# rules, and its rows (a delay and/or a time, an edge mark, a description).
PATH_HEAD = re.compile(r"(Startpoint|Endpoint|Path Group|Path Type): \S.*")
TABLE_HEAD = re.compile(r"\s*Delay\s+Time\s+Description\s*|-+")
TABLE_ROW = re.compile(r"\s*(?:-?\d+\.\d+\s+)?-?\d+\.\d+\s+(?:[\^v]\s+)?\S.*")
SLACK = re.compile(r"\s*-?\d+\.\d+\s+slack \((MET|VIOLATED)\)\s*")


def _text(src: str | Path, what: str) -> tuple[str, str]:
    """(text, prefix for messages): a Path is read and named; a missing file is a JlcError."""
    if isinstance(src, Path):
        if not src.is_file():
            raise JlcError(None, f"no {what} {src}")
        return src.read_text(errors="replace"), f"{src}: "
    return src, ""


def sta_clean(log: str | Path) -> list[str]:
    """OpenSTA read the Liberty, linked and timed the netlist without a word of complaint:
    every line of the log is a line of a timed path, and there is a max and a min path
    (sta.tcl asks for both), each ending in its slack."""
    try:
        text, at = _text(log, "OpenSTA log")
    except JlcError as e:
        return [e.message]
    fails, kinds, path = [], set(), None     # path: the Path Type of the path being read
    line_at = (lambda n: f"{log}:{n}: ") if at else (lambda n: "")
    for n, line in enumerate(text.splitlines(), 1):
        if WARNING.search(line):
            fails.append(f"{line_at(n)}OpenSTA: {line.strip()}")
        elif m := PATH_HEAD.fullmatch(line):
            if m.group(1) == "Startpoint":
                path = ""
            elif path is None:
                fails.append(f"{line_at(n)}OpenSTA: a path line before any Startpoint: {line.strip()!r}")
            elif m.group(1) == "Path Type":
                path = line.split(":", 1)[1].strip()
        elif SLACK.fullmatch(line) and path is not None:
            kinds.add(path)
            path = None
        elif not line.strip() or (path is not None and (TABLE_HEAD.fullmatch(line) or TABLE_ROW.fullmatch(line))):
            pass
        else:
            fails.append(f"{line_at(n)}OpenSTA log line does not parse: {line.strip()!r}")
    if path is not None:
        fails.append(f"{at}OpenSTA: the last path has no slack line (the log ends inside it)")
    if not kinds:
        fails.append(f"{at}OpenSTA reported no timed path")
    else:
        fails += [f"{at}OpenSTA reported no {k} path (report_checks -path_delay {k})"
                  for k in ("max", "min") if k not in kinds]
    return fails


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int


@dataclass
class Row:
    x: int
    y: int
    sites: int
    step: int


def _section(text: str, name: str, at: str = "") -> list[tuple[int, str]]:
    """(line number, statement) of each statement of a DEF section."""
    m = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.S | re.M)
    if not m:
        raise JlcError(None, f"{at}DEF has no {name} section")
    return [(text.count("\n", 0, m.start(1) + s.start()) + 1, s.group().strip())
            for s in re.finditer(r"[^;\s][^;]*", m.group(1))]


def _def(src: str | Path):
    """(text, prefix naming the file, prefix naming the file and a line) of a DEF."""
    text, at = _text(src, "DEF")
    return text, at, (lambda n: f"{src}:{n}: ") if at else (lambda n: f"DEF line {n}: ")


def components(src: str | Path) -> list[Component]:
    text, at, line_at = _def(src)
    out = []
    for n, s in _section(text, "COMPONENTS", at):
        m = re.match(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", s, re.S)
        if not m:
            raise JlcError(None, f"{line_at(n)}unplaced or unreadable component: {s[:60]}")
        out.append(Component(m.group(1), m.group(2), int(m.group(3)), int(m.group(4))))
    return out


def rows(src: str | Path) -> list[Row]:
    """Every ROW statement; one that does not read (not a one-high row of whole sites) is an
    error, not a row left out, and so is a DEF with no row."""
    text, at, line_at = _def(src)
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.startswith("ROW "):
            continue
        m = re.fullmatch(r"ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;\s*", line)
        if not m:
            raise JlcError(None, f"{line_at(n)}ROW does not parse: {line.strip()!r}")
        out.append(Row(*map(int, m.groups())))
    if not out:
        raise JlcError(None, f"{at}DEF has no ROW")
    return out


def dbu(src: str | Path) -> int:
    text, at, _ = _def(src)
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not m:
        raise JlcError(None, f"{at}DEF has no UNITS DISTANCE MICRONS")
    return int(m.group(1))


def lef_widths(lef: Path) -> dict[str, float]:
    """MACRO name -> SIZE width (um): the widths the placer used.  A MACRO without a SIZE, or
    a LEF without a MACRO, is an error naming the LEF."""
    lef = Path(lef)
    text, _ = _text(lef, "LEF")
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE ([\d.]+) BY [\d.]+ ;", m.group(2), re.M)
        if not size:
            raise JlcError(None, f"{lef}:{text.count(chr(10), 0, m.start()) + 1}: MACRO {m.group(1)} has no SIZE")
        out[m.group(1)] = float(size.group(1))
    if len(out) != len(re.findall(r"^MACRO ", text, re.M)) or not out:
        raise JlcError(None, f"{lef}: {len(out)} MACROs read of {len(re.findall(r'^MACRO ', text, re.M))}")
    return out


def row_sites(src: str | Path, widths: dict[str, float]) -> list[list[bool | None]]:
    """Per row, per site: True = a tapped cell, False = a tapless cell, None = empty."""
    text, at, _ = _def(src)
    src = src if at else text
    unit, rs = dbu(src), rows(src)
    grid = {r.y: [None] * r.sites for r in rs}
    origin = {r.y: r for r in rs}
    for c in components(src):
        if c.y not in grid:
            raise ValueError(f"{at}{c.name} at y {c.y / unit} um is on no row")
        if c.master not in widths:
            raise ValueError(f"{at}{c.name}: {c.master} is not in our LEF")
        cell, r = cells.get(c.master.removeprefix("jlc_")), origin[c.y]
        k0 = (c.x - r.x) // r.step
        for k in range(k0, k0 + round(widths[c.master] * unit) // r.step):
            if not 0 <= k < r.sites or grid[c.y][k] is not None:
                raise ValueError(f"{at}{c.name} overlaps a neighbour or leaves its row")
            grid[c.y][k] = cell.tapped
    return [grid[y] for y in sorted(grid)]


def tap_policy(def_text: str | Path, lef: Path, run_max: int = T.FILL_RUN_MAX) -> list[str]:
    """Rows full; at most run_max tapless sites between tapped cells; row ends tapped."""
    try:
        grid = row_sites(def_text, lef_widths(lef))
    except (ValueError, JlcError) as e:
        return [f"DEF: {e}"]
    fails = []
    for i, row in enumerate(grid):
        if None in row:
            fails.append(f"row {i}: {row.count(None)} empty site(s) (fillers incomplete)")
        if not (row[0] and row[-1]):
            fails.append(f"row {i}: a row end is not a tapped cell")
        run = 0
        for k, tapped in enumerate(row):
            run = 0 if tapped else run + 1
            if run == run_max + 1:
                fails.append(f"row {i}: more than {run_max} tapless sites before site {k}")
    return fails


def every_row_cell(def_text: str | Path) -> list[str]:
    try:
        used = {c.master for c in components(def_text)}
    except JlcError as e:
        return [f"DEF: {e}"]
    return [f"{c.full_name} is not in the routed block" for c in cells.all_cells()
            if c.full_name not in used]
