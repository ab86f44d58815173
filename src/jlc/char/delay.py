"""Propagation delay of a one-input cell on its extracted netlist, input shaped by a
pre-driver (a copy of jlc_inv_1, extracted too) as the kit's tables are."""
from dataclasses import dataclass

from .. import paths
from ..cells.base import Cell
from ..flow import ngspice
from ..cells import get
from .function import header, pex_netlist

PRE = "jlc_inv_1"


@dataclass
class Delay:
    corner: str
    load: float
    tplh: float    # output rising, 50 % to 50 %, s
    tphl: float


def inverter_delay(cell: Cell, corner_name: str, load: float = 10e-15) -> Delay:
    """tpLH/tpHL of a single-input inverting cell driving `load`."""
    if (cell.inputs, cell.outputs) != (["A"], ["Y"]):
        raise ValueError(f"{cell.full_name}: inverter_delay needs one input A and one output Y")
    head, vdd = header(pex_netlist(cell), corner_name)
    if cell.full_name != PRE:
        head += f".include {pex_netlist(get(PRE)).resolve()}\n"
    h = vdd / 2
    deck = f"""{head}VDD VDD 0 {vdd}
VSS VSS 0 0
VIN in 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
XPRE in a VDD VSS {PRE}
XDUT {' '.join({'A': 'a', 'Y': 'y'}.get(p.name, p.name) for p in cell.pins)} {cell.full_name}
CL y 0 {load}
.tran 0.5p 5n
.meas tran tplh TRIG v(a) VAL={h} FALL=1 TARG v(y) VAL={h} RISE=1
.meas tran tphl TRIG v(a) VAL={h} RISE=1 TARG v(y) VAL={h} FALL=1
.end
"""
    m = ngspice.simulate(cell.full_name, deck, paths.cell_dir(cell.full_name) / "delay", f"delay_{corner_name}")
    return Delay(corner_name, load, m["tplh"], m["tphl"])
