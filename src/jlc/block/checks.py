"""The block's checkers, each reading a tool's output file: OpenSTA log, routed DEF.

Each returns a list of failures (empty = pass), so that a damaged input shows
what is wrong instead of a bare False.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, cells
from .. import template as T

WARNING = re.compile(r"warning|error", re.I)


def sta_clean(log: str) -> list[str]:
    """OpenSTA read the Liberty, linked and timed the netlist without a word of complaint."""
    fails = [f"OpenSTA: {line.strip()}" for line in log.splitlines() if WARNING.search(line)]
    if not re.search(r"slack \((MET|VIOLATED)\)", log):
        fails.append("OpenSTA reported no timed path")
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


def _section(text: str, name: str) -> list[str]:
    m = re.search(rf"^{name} \d+ ;(.*?)^END {name}", text, re.S | re.M)
    if not m:
        raise ValueError(f"DEF has no {name} section")
    return [s.strip() for s in m.group(1).split(";") if s.strip()]


def components(text: str) -> list[Component]:
    out = []
    for s in _section(text, "COMPONENTS"):
        m = re.match(r"-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", s, re.S)
        if not m:
            raise ValueError(f"unplaced or unreadable component: {s[:60]}")
        out.append(Component(m.group(1), m.group(2), int(m.group(3)), int(m.group(4))))
    return out


def rows(text: str) -> list[Row]:
    return [Row(int(m.group(1)), int(m.group(2)), int(m.group(3)), int(m.group(4)))
            for m in re.finditer(r"^ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;",
                                 text, re.M)]


def dbu(text: str) -> int:
    m = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not m:
        raise ValueError("DEF has no UNITS DISTANCE MICRONS")
    return int(m.group(1))


def lef_widths(lef: Path) -> dict[str, float]:
    """MACRO name -> SIZE width (um): the widths the placer used."""
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^MACRO (\S+)\n(?:(?!^END ).*\n)*?\s*SIZE ([\d.]+) BY", Path(lef).read_text(), re.M)}


def row_sites(text: str, widths: dict[str, float]) -> list[list[bool | None]]:
    """Per row, per site: True = a tapped cell, False = a tapless cell, None = empty."""
    unit, rs = dbu(text), rows(text)
    grid = {r.y: [None] * r.sites for r in rs}
    origin = {r.y: r for r in rs}
    for c in components(text):
        if c.y not in grid:
            raise ValueError(f"{c.name} at y {c.y / unit} um is on no row")
        if c.master not in widths:
            raise ValueError(f"{c.name}: {c.master} is not in our LEF")
        cell, r = cells.get(c.master.removeprefix("jlc_")), origin[c.y]
        k0 = (c.x - r.x) // r.step
        for k in range(k0, k0 + round(widths[c.master] * unit) // r.step):
            if not 0 <= k < r.sites or grid[c.y][k] is not None:
                raise ValueError(f"{c.name} overlaps a neighbour or leaves its row")
            grid[c.y][k] = cell.tapped
    return [grid[y] for y in sorted(grid)]


def tap_policy(def_text: str, lef: Path, run_max: int = T.FILL_RUN_MAX) -> list[str]:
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


def every_row_cell(def_text: str) -> list[str]:
    used = {c.master for c in components(def_text)}
    return [f"{c.full_name} is not in the routed block" for c in cells.all_cells()
            if c.full_name not in used]
