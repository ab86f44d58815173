"""Draw a CML block with Magic, then its checks: Magic DRC, kit DRC, netgen LVS and the
kit's KLayout LVS against the schematic written as source (the dff's with its latch), the
post-extraction swing of the buffer, and every logic block's extracted function."""
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ... import JlcError, nproc, paths
from ...flow import klayout, magic, netgen
from ...layout.render import PAINT_ORDER
from ...views.cdl import to_cdl
from .. import benches, get, schematic_text, size, subckts, uses
from ..sim import CORNERS, header, transient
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
    """Name the tail node T (several tails, as in the flat flip-flop: T1, T2, ... in the
    order of their nodes' names; the benches' TAIL_NODE takes T or T1..T9) and write
    every MOS card gated by VBN with its drain on its tail node.  The node carries no
    label in the layout (KLayout would take a label for a port); the benches put their
    tail ammeter on the cards whose drain is T, and a MOS is symmetric, so swapping its
    drain and source changes nothing."""
    lines = netlist.read_text().splitlines()
    cards = [l.split() for l in lines if l.split() and l.split()[0][0] in "Xx"]
    tails = sorted({n for w in cards if len(w) > 5 and w[5].startswith("sg13_lv_nmos") and w[2] == "VBN"
                    for n in (w[1], w[3]) if n != "VSS"})
    if len(tails) > 9:
        raise JlcError(netlist.stem, f"the VBN-gated devices reach more than nine nodes: {tails}")
    new = {old: "T" if len(tails) == 1 else f"T{k + 1}" for k, old in enumerate(tails)}
    out = []
    for line in lines:
        w = line.split()
        if new and w and w[0][0] in "XxCc":
            w = [new.get(n, n) for n in w]
        if w and w[0][0] in "Xx" and len(w) > 5 and w[5].startswith("sg13_lv_nmos") \
                and w[2] == "VBN" and w[3] in new.values():
            w[1], w[3] = w[3], w[1]
        out.append(" ".join(w) if w and w[0][0] in "XxCc" else line)
    netlist.write_text("\n".join(out) + "\n")


def schematic(block: Block) -> Path:
    """The schematic (written as source) with the library subcircuits it instantiates ahead of it
    (the dff's latches): the file netgen compares against (it flattens the latch copies
    a flat layout does not have)."""
    cell = get(block.name)
    if not uses(cell.schematic.read_text()):
        return block.schematic
    path = paths.cell_dir(block.full_name) / f"{block.full_name}.sch.spice"
    path.write_text(schematic_text(cell))
    return path


def cdl(block: Block) -> Path:
    path = paths.cell_dir(block.full_name) / f"{block.full_name}.cdl"
    path.write_text(cdl_text(schematic_text(get(block.name)), block.full_name))
    return path


def cdl_text(spice: str, cell: str) -> str:
    """views.cdl.to_cdl, which knows device cards only, with the library's own subcircuit
    instances (the dff's X... jlc_cml_latch) passed through as CDL X cards."""
    out = []
    for name, text in subckts(spice).items():
        lines = text.splitlines()
        inst = [l.strip() for l in lines if l.split() and l.split()[0][0] in "Xx"
                and l.split()[-1].startswith("jlc_cml_")]
        body = to_cdl("\n".join(l for l in lines if l.strip() not in inst), cell).splitlines()
        out += body[:-1] + inst + body[-1:]
    return "\n".join(out) + "\n"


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
    n = netgen.lvs(m.lvs_netlist, schematic(block), block.full_name, work)
    k = klayout.lvs(m.gds, cdl(block), block.full_name, work / "kit_lvs")
    return Signoff(block.full_name, m.drc_count, d.errors, dict(d.by_rule), n.verdict, n.match,
                   k.outcome, k.match)


def pex_paths(names) -> dict[str, Path]:
    """Extracted netlists of `names` (short names); blocks not drawn yet in this build
    are drawn first."""
    pex = {}
    for name in names:
        path = paths.cell_dir(f"jlc_{name}") / f"jlc_{name}.pex.spice"
        pex[name] = path if path.exists() else draw(name)[1].pex_netlist
    return pex


def run_all(names, jobs: int | None = None) -> dict[str, Signoff]:
    """run() for every block in `names`, `jobs` processes at a time (each block has its
    own build folder)."""
    from concurrent.futures import ProcessPoolExecutor
    names = list(names)
    with ProcessPoolExecutor(max(1, min(jobs or nproc(), len(names)))) as ex:
        return dict(zip(names, ex.map(run, names)))


def swings(corners=CORNERS) -> dict[str, float]:
    """Extracted swing of the buffer; blocks not drawn yet in this build are drawn first."""
    pex = pex_paths(("cml_bias", "cml_buf"))
    return {c: extracted_swing(pex, c) for c in corners}


# --- extracted function: a truth table (or clocked sequence) per block ----------------

PHASE = 1.5e-9          # each input vector held this long; the output sampled at its end
EDGE = 20e-12           # input ramps


def sequence(name: str) -> list[tuple[dict, int | None]]:
    """Input vectors in order and the output Q/Z expected at the end of each (None: not
    checked).  Combinational: every input combination, from the Verilog model's
    expression.  Latch: transparent while CK is high, holding both levels while D moves
    with CK low.  Flip-flop: Q changes on CK's rising edges only."""
    cell = get(name)
    if cell.sequential == "latch":
        steps = [(1, 1, 1), (1, 0, 0), (0, 0, 0), (0, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (1, 0, 0)]
        return [({"CK": ck, "D": dv}, q) for ck, dv, q in steps]
    if cell.sequential == "dff":
        steps = [(0, 0, None), (1, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (1, 0, 0),
                 (0, 1, 0), (1, 1, 1)]
        return [({"CK": ck, "D": dv}, q) for ck, dv, q in steps]
    (out, fn), = cell.function.items()
    out_ = []
    for k in range(2 ** len(cell.inputs)):
        v = {i: (k >> b) & 1 for b, i in enumerate(cell.inputs)}
        out_.append((v, benches.truth(fn, v)))
    return out_


@dataclass
class Function:
    cell: str
    corner: str
    levels: list            # sampled (Q or Z, QN or ZN) at the end of each vector
    expected: list          # the expected output bit per vector (None: not checked)
    swing: float            # single-ended: highest minus lowest sampled Z (Q)
    wrong: list             # vector indexes where the differential output has the wrong sign

    @property
    def ok(self) -> bool:
        return not self.wrong


def extracted_function(name: str, corner: str, pex: dict[str, Path] | None = None,
                       work: Path | None = None) -> Function:
    """Transient of the block with the extracted views of bias, driver/fan-out buffers and
    the block itself: inputs from ideal sources through extracted jlc_cml_buf drivers, one
    extracted buffer as load; the output sampled at the end of each input vector.  `work`:
    the run folder (default the block's under the build folder; a damaged copy runs in its own)."""
    cell = get(name)
    pex = pex or pex_paths(dict.fromkeys(("cml_bias", "cml_buf", name)))
    lib = benches.library({k: v.read_text() for k, v in pex.items()})
    _, vdd = header(corner, name)
    seq = sequence(name)
    body = lib + benches.supplies(vdd)
    for i in cell.inputs:
        bits = [v[i] for v, _ in seq]
        flips = [k * PHASE for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
        body += benches.pwl_pair(i, vdd, 1 if bits[0] else -1, flips, EDGE) + benches.driver(i)
    o = cell.outputs[0]
    body += benches.dut_card(cell) + benches.fanout([o], 1)
    work = work or paths.BUILD / "cml" / "layout" / "sim" / name
    w = transient(cell.full_name, body, corner, [o.lower(), o.lower() + "n"], len(seq) * PHASE, 5e-12,
                  work, f"function_{corner}", f"{name} extracted")
    levels = []
    for k in range(len(seq)):
        t = (k + 1) * PHASE - 50e-12
        j = min(range(len(w.t)), key=lambda n: abs(w.t[n] - t))
        levels.append((w.v[o.lower()][j], w.v[o.lower() + "n"][j]))
    exp = [e for _, e in seq]
    wrong = [k for k, ((z, zn), e) in enumerate(zip(levels, exp)) if e is not None and (z > zn) != bool(e)]
    zs = [z for (z, _), e in zip(levels, exp) if e is not None]
    return Function(cell.full_name, corner, levels, exp, max(zs) - min(zs), wrong)


SWING_MIN = size.SWING_MIN  # single-ended, the specification's target (one place: the sizing)


def functions(names, corners=CORNERS, jobs: int | None = None) -> list[Function]:
    """extracted_function for every block in `names` at every corner, in parallel; the
    extracted netlists are made (drawn) first, once."""
    from concurrent.futures import ProcessPoolExecutor
    pex = pex_paths(dict.fromkeys(("cml_bias", "cml_buf", *names)))
    jobs_ = [(n, c, {k: pex[k] for k in dict.fromkeys(("cml_bias", "cml_buf", n))}) for n in names for c in corners]
    if not jobs_:
        return []
    with ProcessPoolExecutor(max(1, min(jobs or nproc(), len(jobs_)))) as ex:
        return list(ex.map(extracted_function, *zip(*jobs_)))
