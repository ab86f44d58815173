"""Damaged copies of good inputs: every checker must fail on them."""
from pathlib import Path

import klayout.db as db

from jlc.views import libparse as lp

ACTIV, METAL1, NWELL, CONT = (1, 0), (8, 0), (31, 0), (6, 0)


def _edit(src: Path, dst: Path, layer, fn) -> Path:
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    li = ly.layer(*layer)
    reg = fn(db.Region(top.shapes(li)))
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    ly.write(str(dst))
    return dst


def box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.Box(*(int(round(v * 1000)) for v in (x0, y0, x1, y1))))


def region(src: Path, layer) -> db.Region:
    """The merged shapes of `layer` in the top cell: to check the geometry a damage relies on."""
    ly = db.Layout()
    ly.read(str(src))
    return db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*layer))).merged()


def cut(src, dst, layer, x0, y0, x1, y1) -> Path:
    """Remove a window of `layer` from the top cell."""
    return _edit(src, dst, layer, lambda r: r - box(x0, y0, x1, y1))


def add(src, dst, layer, x0, y0, x1, y1) -> Path:
    return _edit(src, dst, layer, lambda r: r + box(x0, y0, x1, y1))


def edit_block(text: str, head: str, fn) -> str:
    """text with the body of its first `head { ... }` group (a Liberty cell or pin) replaced
    by fn(body)."""
    body, end = lp.block(text, head)
    assert body, f"no {head} group"
    start = end - len(body)
    return text[:start] + fn(body) + text[end:]
