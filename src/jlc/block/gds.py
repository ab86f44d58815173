"""Merge the routed DEF with our cell GDS (KLayout's LEF/DEF reader, the kit's layer map)."""
from pathlib import Path

import klayout.db as db

from .. import JlcError, paths
from ..cells.base import Cell
from .pnr import TECH_LEF

LAYER_MAP = paths.KIT / "libs.tech/klayout/tech/sg13g2.map"
ACTIV = (1, 0)
PR_BOUNDARY = (189, 4)


def reader_options(cell_lef: Path, cell_gds: list[Path]) -> db.LoadLayoutOptions:
    opt = db.LoadLayoutOptions()
    c = opt.lefdef_config
    c.map_file = str(LAYER_MAP)
    c.lef_files = [str(TECH_LEF), str(cell_lef)]
    c.read_lef_with_def = False
    c.macro_layout_files = [str(p) for p in cell_gds]
    c.macro_resolution_mode = 2       # every macro from its GDS, never the LEF abstract
    return opt


def check_sizes(cell_lef: Path, gds: list[Path]) -> None:
    """The LEF the placer used must have the drawn cells' size, or the merge is meaningless."""
    from .checks import lef_widths
    widths = lef_widths(cell_lef)
    for p in gds:
        ly = db.Layout()
        ly.read(str(p))
        li = ly.find_layer(*PR_BOUNDARY)
        box = ly.top_cell().bbox_per_layer(li) if li is not None else None
        name = ly.top_cell().name
        if box is None or box.empty():
            raise JlcError(name, f"no prBoundary in {p}")
        if name in widths and abs(box.width() * ly.dbu - widths[name]) > 1e-6:
            raise JlcError(name, f"drawn {box.width() * ly.dbu:.3f} um wide but {cell_lef.name} says "
                                 f"{widths[name]:.3f} um: the LEF view is stale (jlc views)")


def merge(def_path: Path, cell_lef: Path, cells: list[Cell], out: Path) -> Path:
    """Write `out`: the routed block with our drawn cells in place of the abstracts."""
    gds = [paths.gds(c.full_name) for c in cells]
    missing = [str(p) for p in gds if not p.exists()]
    if missing:
        raise JlcError("block", f"no cell GDS (run jlc draw first): {', '.join(missing)}")
    check_sizes(cell_lef, gds)
    layout = db.Layout()
    layout.read(str(def_path), reader_options(cell_lef, gds))
    activ = layout.find_layer(*ACTIV)
    for inst in layout.top_cell().each_inst():
        cell = inst.cell
        if cell.name.startswith("jlc_") and (activ is None or cell.shapes(activ).is_empty()):
            raise JlcError("block", f"{cell.name} came in as a LEF abstract, not its GDS")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return out
