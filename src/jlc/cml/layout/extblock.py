"""EXTBlock (111/0) over the rppd loads, added to Magic's GDS.

The kit's Magic cifout derives EXTBLOCK with `bloat-all pres,xres,nres (*poly)/a; grow 180;
grow 155; shrink 155`, but Magic 8.3.629 writes no 111/0 shape at all (not even for a lone
resistor), and the kit's KLayout decks recognise an rppd only under EXTBlock (Rppd.d, and
LVS's polyres_mk).  This draws the same layer the cifout intends: the resistors' whole
poly (GatPoly heads and PolyRes body) grown by 0.18 (Rppd.d), gaps under 0.31 (EXTB.c) merged.
"""
from pathlib import Path

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE = 0.18      # Rppd.d: EXTBlock enclosure of GatPoly
MERGE = 0.155         # half of EXTB.c's 0.31: closer blocks merge


def add(gds: Path, top: str) -> int:
    """Add EXTBlock to `top` in `gds` in place; returns the number of shapes written."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(top)
    dbu = layout.dbu
    region = lambda ld: db.Region(cell.begin_shapes_rec(layout.layer(*ld)))
    # Magic writes GatPoly for the heads only; the body is PolyRes: the resistor is both
    body = region(POLYRES)
    res_poly = (region(GATPOLY) + body).merged().interacting(body)
    block = res_poly.sized(round(ENCLOSURE / dbu)).sized(round(MERGE / dbu)).sized(-round(MERGE / dbu))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(str(gds))
    return block.count()
