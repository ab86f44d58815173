"""The two XORs in one system bench: what a transmission-gate cell costs its input's driver.

In xor2tg_1 the gate passes A to X when B = 0, so the load is charged from A's driver,
not from the cell's supply: Liberty's internal energy (the cell's own supply only) even
goes negative there.  This bench drives each input of an extracted cell from its own
extracted pre-driver (jlc_inv_4, own supply), loads X, and walks all eight single-input
steps (both Gray cycles of A, B).  Per step it integrates every supply; a second run
without the cell gives the drivers' own charge, so

  energy per output transition = VDD x (Q_cell + Q_drivers - Q_drivers without the cell)
  effective input capacitance   = extra charge the input's driver gives on its rising edge / VDD

(load C V^2 included).  The effective capacitance of A with B = 0 includes the load.
"""
from .. import paths
from ..cells import get
from ..cells.base import Cell
from ..flow import ngspice
from .function import header, pex_netlist
from .waveform import PRE

CORNER = "typ_1p20V_25C"
LOAD = 0.0234e-12             # the kit's second load index, pF -> F
STEP = 2e-9                   # one input change per step
T0 = 1e-9
# (A, B) after each step: 00 -> 10 -> 11 -> 01 -> 00 -> 01 -> 11 -> 10 -> 00
VECTORS = [(1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0)]


def _pwl(bits: list[int], vdd: float) -> str:
    """The pre-driver inverts: its input is the complement of the wanted value."""
    pts, level = [f"0 {vdd}"], vdd
    for k, b in enumerate(bits):
        t = T0 + k * STEP
        new = 0.0 if b else vdd
        pts += [f"{t:.4e} {level}", f"{t + 20e-12:.4e} {new}"]
        level = new
    return " ".join(pts)


def _deck(cell: Cell | None) -> str:
    head, vdd = header(pex_netlist(get(PRE)), CORNER)
    if cell is not None:
        head += f".include {pex_netlist(cell).resolve()}\n"
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for k, pin in enumerate(("A", "B")):
        bits = [v[k] for v in VECTORS]
        lines += [f"VD{pin} VD{pin} 0 {vdd}", f"VIN{pin} in{pin} 0 PWL({_pwl(bits, vdd)})",
                  f"XPRE{pin} in{pin} {pin} VD{pin} VSS {PRE}", f"CPRE{pin} {pin} 0 1f"]
    if cell is not None:
        lines.append(f"XDUT {' '.join(p.name for p in cell.pins)} {cell.full_name}")
        lines.append(f"CL X 0 {LOAD}")
    lines.append(f".tran 1p {T0 + len(VECTORS) * STEP:.4e}")
    for k in range(len(VECTORS)):
        a, b = T0 + k * STEP - 0.1e-9, T0 + (k + 1) * STEP - 0.1e-9
        for src in ("VDD", "VDA", "VDB"):
            lines.append(f".meas tran q{src.lower()}{k} integ i({src}) from={a:.4e} to={b:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def measure(cell: Cell) -> dict:
    """Energy per output transition (mean over the eight steps, fJ) and the effective
    input capacitance of each rising input edge (fF, by the state of the other input)."""
    vdd = ngspice.corner(CORNER)[1]
    work = paths.cell_dir(cell.full_name) / "xorcmp"
    m = ngspice.simulate(cell.full_name, _deck(cell), work, "system")
    ref = ngspice.simulate(cell.full_name, _deck(None), work, "drivers")
    q = lambda res, src, k: -res[f"q{src}{k}"]          # charge given by a source
    energy, cin = [], {}
    prev = (0, 0)
    for k, (a, b) in enumerate(VECTORS):
        extra = {s: q(m, s, k) - q(ref, s, k) for s in ("vda", "vdb")}
        energy.append(vdd * (q(m, "vdd", k) + extra["vda"] + extra["vdb"]))
        for pin, idx, src in (("A", 0, "vda"), ("B", 1, "vdb")):
            if (a, b)[idx] == 1 and prev[idx] == 0:
                other = "B" if pin == "A" else "A"
                cin[f"{pin} ({other}={(a, b)[1 - idx]})"] = extra[src] / vdd * 1e15
        prev = (a, b)
    return {"energy_fj": sum(energy) / len(energy) * 1e15, "cin_ff": cin}
