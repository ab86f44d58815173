"""Abutment arrays: every cell beside every other, R0 and MX rows, left-right flips,
at true pitch, from the drawn cell GDS (klayout.db)."""
from pathlib import Path

import klayout.db as db

from .. import JlcError, paths
from .. import template as T
from ..cells.base import Cell
from .render import ports

TOP = "jlc_abut"
M1_TEXT = (8, 25)   # the kit's Metal1 text layer: labels name top-level nets for LVS


def um(v: float) -> int:
    return int(round(v * 1000))


def de_bruijn(k: int) -> list[int]:
    """A cyclic sequence of 0..k-1 in which every ordered pair (a, b) occurs once
    side by side (de Bruijn, order 2), opened into a row by repeating its start."""
    seq, a = [], [0] * 3

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)

    db(1, 1)
    return seq + seq[:1]


def neighbour_sequence(cells: list[Cell]) -> list[tuple[Cell, bool]]:
    """A row in which every ordered pair of (cell, flipped) variants stands side by side."""
    variants = [(c, flip) for c in cells for flip in (False, True)]
    return [variants[i] for i in de_bruijn(len(variants))]


def row_sequences(cells: list[Cell], rows: int) -> list[list[tuple[Cell, bool]]]:
    """The neighbour sequence cut into `rows` rows (R0, MX, R0, ...); consecutive rows
    overlap by one cell so that no pair is lost at a cut."""
    seq = neighbour_sequence(cells)
    n = -(-len(seq) // rows)
    return [with_taps(seq[max(0, r * n - 1):(r + 1) * n], cells) for r in range(rows)]


def with_taps(row: list[tuple[Cell, bool]], cells: list[Cell]) -> list[tuple[Cell, bool]]:
    """Insert a tap cell wherever tapless fillers would run past FILL_RUN_MAX sites."""
    tap = next(c for c in cells if c.kind == "tap")
    out, run = [], 0
    for c, flip in row:
        if not c.tapped:
            if run + c.sites > T.FILL_RUN_MAX:
                out.append((tap, False))
                run = 0
            run += c.sites
        else:
            run = 0
        out.append((c, flip))
    return out


def build(cells: list[Cell], out: Path, rows: int = 3) -> Path:
    """Write the array GDS: rows alternate R0 and MX and share their rails."""
    layout = db.Layout()
    layout.dbu = 0.001
    masters = {}
    for c in cells:
        src = paths.gds(c.full_name)
        if not src.exists():
            raise JlcError(c.full_name, f"no GDS at {src}: draw the cell first")
        layout.read(str(src))
        masters[c.name] = layout.cell(c.full_name)
    top = layout.create_cell(TOP)
    text = layout.layer(*M1_TEXT)
    k = 0
    for r, row in enumerate(row_sequences(cells, rows)):
        mirror_x = r % 2 == 1          # MX row: VDD at the bottom, shared with the row below
        y = (r + 1) * T.CELL_H if mirror_x else r * T.CELL_H
        x = 0.0
        for cell, flip in row:
            w = cell.width
            # flip left-right = mirror about y (rotate 180 + mirror x), placed back in its slot
            if flip and mirror_x:
                t = db.Trans(db.Trans.R180, db.Vector(um(x + w), um(y)))
            elif flip:
                t = db.Trans(db.Trans.M90, db.Vector(um(x + w), um(y)))
            elif mirror_x:
                t = db.Trans(db.Trans.M0, db.Vector(um(x), um(y)))
            else:
                t = db.Trans(db.Trans.R0, db.Vector(um(x), um(y)))
            top.insert(db.CellInstArray(masters[cell.name].cell_index(), t))
            # Label each signal pin so LVS sees it used: net <pin>_<instance number>.
            for port in ports(cell):
                if port.use == "signal":
                    at = t * db.Point(um(port.x), um(port.y))
                    top.shapes(text).insert(db.Text(f"{port.name}_{k}", db.Trans(at.to_v())))
            k += 1
            x += w
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return out


def placements(cells: list[Cell], rows: int = 3) -> list[tuple[int, Cell]]:
    """(row, cell) of every instance, in build() order."""
    return [(r, c) for r, row in enumerate(row_sequences(cells, rows)) for c, _ in row]


def cdl(cells: list[Cell], cell_cdl_text: str, rows: int = 3) -> str:
    """The array's netlist: R0/MX row pairs share their VDD rail (and NWell); every VSS
    rail is one net through the p+ rings and the substrate; every input and output
    pin of every instance is a net of its own."""
    pins = [f"{p.name}_{k}" for k, (_, c) in enumerate(placements(cells, rows))
            for p in c.pins if p.use == "signal"]
    lines, k = [f".SUBCKT {TOP} {' '.join(pins)}"], 0
    for r, c in placements(cells, rows):
        vss = "VSS"
        vdd = f"VDD{r // 2}"           # rows 0,1 | 2,3 ...
        nets = [f"{p.name}_{k}" if p.use == "signal" else (vdd if p.name == "VDD" else vss)
                for p in c.pins]
        lines.append(f"X{k} {' '.join(nets)} {c.full_name}")
        k += 1
    lines.append(".ENDS")
    return cell_cdl_text + "\n" + "\n".join(lines) + "\n"


GALLERY = "jlc_gallery"
GALLERY_GAP = 20.0      # um between cells: past every rule's reach (LU.c/LU.d 6 um the longest)


def gallery(cells: list[Cell], out: Path, sources: dict[str, Path] | None = None) -> dict[str, tuple[float, float]]:
    """Write one GDS holding every cell apart (GALLERY_GAP between them, R0), so that the kit
    DRC runs once for all: {cell: (x0, x1) of its slot, um}.  `sources`: a cell's GDS from
    another file (a damaged copy, say)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(GALLERY)
    slots, x = {}, 0.0
    for c in cells:
        src = (sources or {}).get(c.full_name, paths.gds(c.full_name))
        if not src.exists():
            raise JlcError(c.full_name, f"no GDS at {src}: draw the cell first")
        other = db.Layout()
        other.read(str(src))
        if other.cell(c.full_name) is None:
            raise JlcError(c.full_name, f"{src} has no cell {c.full_name}")
        master = layout.create_cell(c.full_name)
        master.copy_tree(other.cell(c.full_name))
        top.insert(db.CellInstArray(master.cell_index(), db.Trans(db.Vector(um(x), 0))))
        slots[c.full_name] = (x, x + c.width)
        x += c.width + GALLERY_GAP
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return slots
