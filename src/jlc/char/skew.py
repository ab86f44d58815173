"""Rise/fall delay skew of a non-inverting buffer on its extracted netlist, over the middle
of the Liberty table: input slews 0.0966..0.3294 ns (20-80 %), loads 0.0234..0.0648 pF
scaled by drive / 4.  Every point is its own copy of the cell in one transient run."""
import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import paths, targets
from ..cells.base import Cell
from ..flow import ngspice
from .function import header, pex_netlist

SLEWS = (0.0966e-9, 0.2130e-9, 0.3294e-9)
LOADS = (0.0234e-12, 0.0441e-12, 0.0648e-12)
T_RISE, T_FALL, T_END = 1e-9, 4e-9, 7e-9
LIMIT = targets.limit("clkbuf_skew_bench")   # |tpLH - tpHL| / mean (src/jlc/targets.py)
KIT_SPICE = paths.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


@dataclass
class SkewPoint:
    slew: float
    load: float
    tplh: float
    tphl: float

    @property
    def skew(self) -> float:
        """|tpLH - tpHL| over their mean."""
        return abs(self.tplh - self.tphl) / ((self.tplh + self.tphl) / 2)


def points(drive: int) -> list[tuple[float, float]]:
    return [(s, c * drive / 4) for s, c in itertools.product(SLEWS, LOADS)]


def measure(cell: Cell, drive: int, corner: str, work: Path | None = None,
            netlist: Path | None = None) -> list[SkewPoint]:
    (a,), (x,) = cell.inputs, cell.outputs
    return _bench(cell.full_name, [p.name for p in cell.pins], a, x, drive, corner,
                  netlist or pex_netlist(cell), work or paths.cell_dir(cell.full_name) / "skew")


def measure_kit(kit_cell: str, drive: int, corner: str, work: Path | None = None) -> list[SkewPoint]:
    """The same bench on the kit's nearest buffer (its schematic netlist: the kit ships
    no extracted one), for comparison only."""
    text = KIT_SPICE.read_text()
    head = next(l for l in text.splitlines() if l.lower().startswith(f".subckt {kit_cell} "))
    order = head.split()[2:]
    return _bench(kit_cell, order, "A", "X", drive, corner, KIT_SPICE,
                  work or paths.BUILD / "kit" / kit_cell / "skew")


def _bench(name, order, a, x, drive, corner, netlist, work) -> list[SkewPoint]:
    head, vdd = header(netlist, corner)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    pts = points(drive)
    for k, (s, c) in enumerate(pts):
        ramp = s / 0.6                  # 20-80 % slew of a linear ramp
        lines.append(f"VIN{k} a{k} 0 PWL(0 0 {T_RISE} 0 {T_RISE + ramp:.4g} {vdd} {T_FALL} {vdd} "
                     f"{T_FALL + ramp:.4g} 0)")
        nets = {a: f"a{k}", x: f"x{k}"}
        lines.append(f"X{k} {' '.join(nets.get(p, p) for p in order)} {name}")
        lines.append(f"CL{k} x{k} 0 {c:.4g}")
        h = vdd / 2
        lines.append(f".meas tran lh{k} TRIG v(a{k}) VAL={h} RISE=1 TARG v(x{k}) VAL={h} RISE=1")
        lines.append(f".meas tran hl{k} TRIG v(a{k}) VAL={h} FALL=1 TARG v(x{k}) VAL={h} FALL=1")
    lines += [f".tran 1p {T_END}", ".end"]
    m = ngspice.simulate(name, "\n".join(lines) + "\n", work, f"skew_{corner}")
    return [SkewPoint(s, c, m[f"lh{k}"], m[f"hl{k}"]) for k, (s, c) in enumerate(pts)]
