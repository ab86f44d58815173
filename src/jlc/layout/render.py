"""Render a cell's Magic Tcl from its data and the jinja2 template."""
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .. import template as T
from ..cells.base import Cell

# Magic paints later layers over earlier ones: contacts last, after their metal;
# pres (the rppd body, a poly type) after the poly heads it joins.
PAINT_ORDER = ["nwell", "psubdiff", "nsubdiff", "ndiff", "pdiff", "poly", "pres", "m1", "metal2",
               "psc", "nsc", "ndc", "pdc", "pc", "via1"]

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass
class Port:
    name: str
    direction: str
    use: str
    x: float
    y: float


def ports(cell: Cell) -> list[Port]:
    """One label per pin, at the centre of the pin's largest Metal1 shape."""
    out = []
    for p in cell.pins:
        r = max(cell.net_m1(p.name), key=lambda r: r.width * r.height)
        if p.use == "signal":
            x, y = (r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2
        else:   # on the rail, at the cell edge's centre line
            x, y = cell.width / 2, (T.VDD_Y if p.name == "VDD" else T.VSS_Y)
        out.append(Port(p.name, p.direction, p.use, T.snap(x), T.snap(y)))
    return out


def magic_tcl(cell: Cell) -> str:
    rects = sorted(cell.all_rects(), key=lambda r: PAINT_ORDER.index(r.layer))
    return _env.get_template("cell.tcl.j2").render(
        cell=cell, rects=rects, ports=ports(cell), height=T.CELL_H)
