"""M-form CDL for the kit's KLayout LVS, made mechanically from the schematics written as source.

The schematics instantiate the kit devices as subcircuits (X...); the KLayout deck
wants MOSFET cards (M...) with upper-case W/L, and poly resistors as 3-terminal R cards
with the model after the substrate node (the deck's reader form
"R n1 n2 sub rppd w= l="; the CML blocks' loads).  Nothing else changes.
"""
import re

from .. import JlcError, LIBRARY
from ..cells.base import Cell

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
POLY_RES = ("rppd",)


def to_cdl(spice: str, cell: str) -> str:
    out = []
    for line in spice.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        words = s.split()
        head = words[0].lower()
        if head == ".subckt":
            out.append(".SUBCKT " + " ".join(words[1:]))
        elif head == ".ends":
            out.append(".ENDS")
        elif head.startswith("x") and len(words) >= 6 and words[5] in MOS:
            params = [re.sub(r"^(w|l)=", lambda m: m.group(1).upper() + "=", p) for p in words[6:]]
            out.append(" ".join(["M" + words[0][1:], *words[1:6], *params]))
        elif head.startswith("x") and len(words) >= 5 and words[4] in POLY_RES:
            out.append(" ".join(["R" + words[0][1:], *words[1:]]))
        else:
            raise JlcError(cell, f"schematic line the CDL writer does not know: {s!r}")
    return "\n".join(out) + "\n"


def cell_cdl(cell: Cell) -> str:
    return to_cdl(cell.schematic.read_text(), cell.full_name)


def library_cdl(cells: list[Cell]) -> str:
    head = f"* {LIBRARY} -- M-form CDL generated from src/jlc/cells/*.spice by jlc; do not edit\n"
    return head + "\n".join(cell_cdl(c) for c in cells)
