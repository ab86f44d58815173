"""Draw, check and extract one cell with Magic in batch."""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, paths
from ..cells.base import Cell
from ..layout.render import magic_tcl
from .run import run


@dataclass
class MagicResult:
    drc_count: int
    drc_why: list[str]
    gds: Path
    lvs_netlist: Path
    pex_netlist: Path


def draw(cell: Cell) -> MagicResult:
    """Draw `cell` in a fresh folder, then move its GDS into build/gds atomically."""
    work = paths.cell_dir(cell.full_name)
    if work.exists():
        shutil.rmtree(work)   # a stale .mag would be painted over, not replaced
    work.mkdir(parents=True)
    tcl = work / f"{cell.full_name}.tcl"
    tcl.write_text(magic_tcl(cell))
    out = run(cell.full_name, ["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC), tcl.name],
              work, work / "magic.log", timeout=300)
    if "JLC_MAGIC_DONE" not in out:
        raise JlcError(cell.full_name, f"Magic stopped before the end of its script (log {work/'magic.log'})")
    m = re.search(r"JLC_MAGIC_DRC (\d+)", out)
    why = re.findall(r"JLC_MAGIC_DRC_WHY (.*)", out)
    gds = paths.gds(cell.full_name)
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_suffix(".gds.tmp")
    shutil.copy(work / f"{cell.full_name}.gds", tmp)
    tmp.replace(gds)
    return MagicResult(int(m.group(1)) if m else -1, why, gds,
                       work / f"{cell.full_name}.lvs.spice", work / f"{cell.full_name}.pex.spice")
