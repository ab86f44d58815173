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


def draw(cell: Cell, tcl_text: str | None = None) -> MagicResult:
    """Draw `cell` in a fresh folder, then move its GDS into build/gds atomically.
    `tcl_text`: a script rendered elsewhere (CML blocks), else the row-cell template."""
    work = paths.cell_dir(cell.full_name)
    if work.exists():
        shutil.rmtree(work)   # a stale .mag would be painted over, not replaced
    work.mkdir(parents=True)
    tcl = work / f"{cell.full_name}.tcl"
    tcl.write_text(tcl_text if tcl_text is not None else magic_tcl(cell))
    out = run(cell.full_name, ["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC), tcl.name],
              work, work / "magic.log")
    count, why = drc_of(out, work / "magic.log", cell.full_name)
    canonical(work / f"{cell.full_name}.pex.spice")
    gds = paths.gds(cell.full_name)
    gds.parent.mkdir(parents=True, exist_ok=True)
    tmp = gds.with_suffix(".gds.tmp")
    shutil.copy(work / f"{cell.full_name}.gds", tmp)
    tmp.replace(gds)
    return MagicResult(count, why, gds, work / f"{cell.full_name}.lvs.spice", work / f"{cell.full_name}.pex.spice")


def drc_of(out: str, log: Path, cell: str | None = None) -> tuple[int, list[str]]:
    """Magic's DRC count and reasons, as the template script prints them.  A log that stops
    before the script's end, or has no count line (or one that does not parse), is a check
    that did not run: a JlcError naming the log, never a count."""
    if "JLC_MAGIC_DONE" not in out:
        raise JlcError(cell, f"Magic stopped before the end of its script (log {log})")
    lines = [(n, l) for n, l in enumerate(out.splitlines(), 1) if l.startswith("JLC_MAGIC_DRC ")]
    if not lines:
        raise JlcError(cell, f"no 'JLC_MAGIC_DRC <count>' line in the Magic log {log}")
    n, line = lines[-1]
    m = re.fullmatch(r"JLC_MAGIC_DRC (\d+)\s*", line)
    if not m:
        raise JlcError(cell, f"{log}:{n}: the Magic DRC count does not parse: {line.strip()!r}")
    return int(m.group(1)), re.findall(r"JLC_MAGIC_DRC_WHY (.*)", out)


def canonical(netlist: Path) -> None:
    """Put ext2spice's element lines in one fixed order: Magic lists the parasitic
    capacitors in a run-dependent order, which moves ngspice's last digits."""
    lines = netlist.read_text().splitlines()
    head, body, tail, state = [], [], [], "head"
    for line in lines:
        w = line.split()
        if state == "head":
            head.append(line)
            if w and w[0].lower() == ".subckt":
                state = "body"
        elif state == "body" and w and w[0].lower() == ".ends":
            tail.append(line)
            state = "tail"
        elif state == "body":
            if w and w[0][0] in "Cc":
                a, b = sorted(w[1:3])
                w = [w[0], a, b, *w[3:]]
            body.append(w)
        else:
            tail.append(line)
    devices = sorted((w for w in body if w and w[0][0] not in "Cc"), key=lambda w: w[1:])
    caps = sorted((w for w in body if w and w[0][0] in "Cc"), key=lambda w: w[1:])
    out = [" ".join(w) for w in devices]
    out += [" ".join([f"C{k}", *w[1:]]) for k, w in enumerate(caps)]
    netlist.write_text("\n".join(head + out + tail) + "\n")
