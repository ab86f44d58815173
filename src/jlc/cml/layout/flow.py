"""Draw a CML block with Magic, then its checks: Magic DRC, kit DRC, netgen LVS and the
kit's KLayout LVS against the hand-written schematic, and the post-extraction swing."""
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ... import JlcError, paths
from ...flow import klayout, magic, netgen
from ...layout.render import PAINT_ORDER
from ...views.cdl import to_cdl
from .. import benches, get
from ..sim import CORNERS
from . import build, extblock
from .block import Block

_env = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parents[2] / "layout" / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def magic_tcl(block: Block) -> str:
    rects = sorted(block.rects, key=lambda r: PAINT_ORDER.index(r.layer))
    return _env.get_template("block.tcl.j2").render(block=block, rects=rects)


def draw(name: str) -> tuple[Block, magic.MagicResult]:
    block = build(name)
    res = magic.draw(block, magic_tcl(block))
    extblock.add(res.gds, block.full_name)
    tail_first(res.pex_netlist)
    return block, res


def tail_first(netlist: Path) -> None:
    """Name the tail node T and write every MOS card gated by VBN with its drain on T.
    The node carries no label in the layout (KLayout would take a label for a port);
    the benches put their tail ammeter on the cards whose drain is T, and a MOS is
    symmetric, so swapping its drain and source changes nothing."""
    lines = netlist.read_text().splitlines()
    cards = [l.split() for l in lines if l.split() and l.split()[0][0] in "Xx"]
    tails = {n for w in cards if len(w) > 5 and w[5].startswith("sg13_lv_nmos") and w[2] == "VBN"
             for n in (w[1], w[3]) if n != "VSS"}
    if len(tails) > 1:
        raise JlcError(netlist.stem, f"the VBN-gated devices reach more than one node: {sorted(tails)}")
    old = tails.pop() if tails else None
    out = []
    for line in lines:
        w = line.split()
        if old and w and w[0][0] in "XxCc":
            w = [("T" if n == old else n) for n in w]
        if w and w[0][0] in "Xx" and len(w) > 5 and w[5].startswith("sg13_lv_nmos") \
                and w[2] == "VBN" and w[3] == "T":
            w[1], w[3] = w[3], w[1]
        out.append(" ".join(w) if w and w[0][0] in "XxCc" else line)
    netlist.write_text("\n".join(out) + "\n")


def cdl(block: Block) -> Path:
    path = paths.cell_dir(block.full_name) / f"{block.full_name}.cdl"
    path.write_text(to_cdl(block.schematic.read_text(), block.full_name))
    return path


@dataclass
class Signoff:
    cell: str
    magic_drc: int
    kit_drc: int
    kit_drc_rules: dict
    netgen: str
    netgen_ok: bool
    kit_lvs: str
    kit_lvs_ok: bool
    swing: dict = field(default_factory=dict)      # corner -> single-ended swing (V), buf only

    def failures(self) -> list[str]:
        f = []
        if self.magic_drc:
            f.append(f"Magic DRC {self.magic_drc}")
        if self.kit_drc:
            f.append(f"kit DRC {self.kit_drc} {self.kit_drc_rules}")
        if not self.netgen_ok:
            f.append(f"netgen: {self.netgen}")
        if not self.kit_lvs_ok:
            f.append(f"kit LVS: {self.kit_lvs}")
        return f


def extracted_swing(pex: dict[str, Path], corner: str) -> float:
    """Static single-ended swing of jlc_cml_buf with the extracted views of every block
    in `pex` (driver, fan-out and bias included) in place of their schematics."""
    lib = benches.library({k: v.read_text() for k, v in pex.items()})
    work = paths.BUILD / "cml" / "layout" / "sim"
    work.mkdir(parents=True, exist_ok=True)
    return benches.static(get("cml_buf"), corner, lib, work).swing


def run(name: str) -> Signoff:
    block, m = draw(name)
    work = paths.cell_dir(block.full_name)
    d = klayout.drc(m.gds, block.full_name, work / "kit_drc")
    n = netgen.lvs(m.lvs_netlist, block.schematic, block.full_name, work)
    k = klayout.lvs(m.gds, cdl(block), block.full_name, work / "kit_lvs")
    return Signoff(block.full_name, m.drc_count, d.errors, dict(d.by_rule), n.verdict, n.match,
                   k.outcome, k.match)


def swings(corners=CORNERS) -> dict[str, float]:
    """Extracted swing of the buffer; blocks not drawn yet in this build are drawn first."""
    pex = {}
    for name in ("cml_bias", "cml_buf"):
        path = paths.cell_dir(f"jlc_{name}") / f"jlc_{name}.pex.spice"
        pex[name] = path if path.exists() else draw(name)[1].pex_netlist
    return {c: extracted_swing(pex, c) for c in corners}
