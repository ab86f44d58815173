"""A check of the clock buffers' rise/fall skew in the committed Liberty by a bench apart from
the characterizer (it shares the deck header with it, not its drive, measurement or tables).

The Liberty (char/liberty.py) drives each point from parallel copies of our extracted
pre-driver, tuned until the pin's 20-80 % slew is its index slew.  This bench shares none of
that: the kit's own sg13g2_inv_4 schematic drives the buffer's A through a fixed capacitor
(one per slew index and corner, CAPS below; driver and capacitor scaled with the pin's gate
width), its input a 30 ps step down and, later, up, so A gets a shaped rising edge and then
a shaped falling one.  Every point of the skew region
(targets.SKEW_REGION: slew index 0..3 x load index 0..3 of the cell's own axes) is its own
copy (driver, capacitor, buffer, load) in ONE transient per cell and corner.  Measured per
point: tpLH and tpHL (50 % of A to 50 % of X) and the 20-80 % slew A actually got on each
edge.  The comparison with the Liberty (tests/test_05_clkbuf.py) reads cell_rise at the
rising slew and cell_fall at the falling slew (libparse.lookup), at the point's load.

Ours on the extracted netlist with parasitic capacitances; the kit's buf_N on its schematic
netlist (the kit ships no extracted one).
"""
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, paths, spec, targets
from ..cells.base import Cell
from ..flow import ngspice
from .function import header, pex_netlist

KIT_SPICE = paths.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_DRIVER = "sg13g2_inv_4"         # .subckt sg13g2_inv_4 Y A VDD VSS
LIMIT = targets.limit("clkbuf_skew_liberty")   # |tpLH - tpHL| / mean (src/jlc/targets.py)
T_RISE, T_FALL, T_END = 0.5e-9, 2.5e-9, 4.5e-9    # driver input steps (A rises, then falls), end
T_STEP = 30e-12                     # the driver's input step
T_MAX = 2e-12                       # largest time step: tpLH - tpHL within 0.07 ps of a 0.5 ps step's

# F on A per slew index (index 0..3 of spec.slews(): 0.0186, 0.0966, 0.174, 0.3294 ns), per
# corner, for one driver and a pin of GATE_W_REF.  Chosen from a sweep of sg13g2_inv_4 driving
# the capacitor and that pin: the mean of its rising and falling 20-80 % slew is near the index
# slew (the rising edge is ~1.3x the falling one, so each lands some 15 % off).  The Liberty is
# read at the slew each edge measured, never at the index; tests/test_05_clkbuf.py checks that
# the points span the region.
CAPS = {
    "typ_1p20V_25C": (12e-15, 102e-15, 191e-15, 370e-15),
    "slow_1p08V_125C": (5.5e-15, 61e-15, 117e-15, 229e-15),
    "fast_1p32V_m40C": (20e-15, 159e-15, 297e-15, 573e-15),
}
# A pin that loads the driver more gets as many more drivers and as much more capacitor (the
# `m` of both): the edges then stay where the sweep put them.  The sweep's pin: 1.94 um of
# gate (jlc_clkbuf_4 as it was then: one 0.66 / 1.28 um finger).
GATE_W_REF = 1.94


def kit_gate_width(kit_cell: str, pin: str) -> float:
    """um of gate on `pin` in the kit cell's schematic netlist (w= in n or u)."""
    body = KIT_SPICE.read_text().lower().split(f".subckt {kit_cell.lower()} ", 1)[1].split(".ends", 1)[0]
    total = 0.0
    for line in body.splitlines()[1:]:
        f = line.split()
        if len(f) > 5 and f[2] == pin.lower():
            w = next(x for x in f if x.startswith("w="))[2:]
            total += float(w[:-1]) * (1e-3 if w.endswith("n") else 1.0)
    return total


@dataclass
class SkewPoint:
    i: int                  # slew index (the capacitor's)
    j: int                  # load index
    load: float             # F on X
    slew_rise: float        # s, 20-80 % of A's rising edge (the one tpLH starts from)
    slew_fall: float        # s, 20-80 % of A's falling edge
    tplh: float             # s
    tphl: float             # s

    @property
    def skew(self) -> float:
        """|tpLH - tpHL| over their mean."""
        return abs(self.tplh - self.tphl) / ((self.tplh + self.tphl) / 2)


def points(drive: int) -> list[tuple[int, int, float]]:
    """(slew index, load index, load F) of the region, on the load axis of this drive (a
    cell's own: spec.cell_loads)."""
    n_slews, n_loads = targets.SKEW_REGION
    loads = spec.loads(drive)
    return [(i, j, loads[j] * 1e-12) for i in range(n_slews) for j in range(n_loads)]


def measure(cell: Cell, drive: int, corner: str, work: Path | None = None,
            netlist: Path | None = None) -> list[SkewPoint]:
    """Our buffer (its extracted netlist) over the region."""
    (a,), (x,) = cell.inputs, cell.outputs
    head, vdd = header(netlist or pex_netlist(cell), corner)
    gate = sum(m.w for m in cell.mos() if m.g == a)
    return _bench(cell.full_name, [p.name for p in cell.pins], a, x, points(drive), corner,
                  head + f".include {KIT_SPICE}\n", vdd, work or paths.cell_dir(cell.full_name) / "skew",
                  gate / GATE_W_REF)


def measure_kit(kit_cell: str, drive: int, corner: str, work: Path | None = None) -> list[SkewPoint]:
    """The same bench on the kit's buffer (its schematic netlist), on the kit cell's axis."""
    text = KIT_SPICE.read_text()
    head_line = next(l for l in text.splitlines() if l.lower().startswith(f".subckt {kit_cell.lower()} "))
    head, vdd = header(KIT_SPICE, corner)
    return _bench(kit_cell, head_line.split()[2:], "A", "X", points(drive), corner, head, vdd,
                  work or paths.BUILD / "kit" / kit_cell / "skew", kit_gate_width(kit_cell, "A") / GATE_W_REF)


def _bench(name, order, a, x, pts, corner, head, vdd, work, scale: float = 1.0) -> list[SkewPoint]:
    caps = CAPS.get(corner, ())
    if len(caps) < targets.SKEW_REGION[0]:
        raise JlcError(name, f"skew bench: no capacitor for every slew index of the region at {corner}")
    lo, hi, mid = (vdd * spec.threshold(k) / 100 for k in ("slew_lower", "slew_upper", "delay"))
    # the driver inverts: its input high first (A low), down at T_RISE (A rises), up at T_FALL
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VDRV vd 0 {vdd}",
             f"VIN in 0 PWL(0 {vdd} {T_RISE} {vdd} {T_RISE + T_STEP} 0 {T_FALL} 0 {T_FALL + T_STEP} {vdd})"]
    for k, (i, j, load) in enumerate(pts):
        nets = {a: f"a{k}", x: f"x{k}"}
        lines += [f"XD{k} a{k} in vd 0 {KIT_DRIVER} m={scale:.3f}", f"CD{k} a{k} 0 {caps[i] * scale:.4g}",
                  f"X{k} {' '.join(nets.get(p, p) for p in order)} {name}", f"CL{k} x{k} 0 {load:.4g}",
                  f".meas tran lh{k} TRIG v(a{k}) VAL={mid} RISE=1 TARG v(x{k}) VAL={mid} RISE=1",
                  f".meas tran hl{k} TRIG v(a{k}) VAL={mid} FALL=1 TARG v(x{k}) VAL={mid} FALL=1",
                  f".meas tran sr{k} TRIG v(a{k}) VAL={lo} RISE=1 TARG v(a{k}) VAL={hi} RISE=1",
                  f".meas tran sf{k} TRIG v(a{k}) VAL={hi} FALL=1 TARG v(a{k}) VAL={lo} FALL=1"]
    lines += [f".tran 1p {T_END} 0 {T_MAX}", ".end"]
    m = ngspice.simulate(name, "\n".join(lines) + "\n", work, f"skew_{corner}")
    return [SkewPoint(i, j, load, m[f"sr{k}"], m[f"sf{k}"], m[f"lh{k}"], m[f"hl{k}"])
            for k, (i, j, load) in enumerate(pts)]


def liberty_points(arc: dict, pts: list[SkewPoint]) -> list[tuple[float, float]]:
    """(tpLH, tpHL) s a Liberty timing arc (libparse.cell_data's, or targets.buffer_arc) gives
    at each measured point: cell_rise at the rising slew, cell_fall at the falling slew, at the
    point's load (bilinear lookup)."""
    from ..views import libparse as lp
    return [(lp.lookup(arc["cell_rise"], p.slew_rise * 1e9, p.load * 1e12) * 1e-9,
             lp.lookup(arc["cell_fall"], p.slew_fall * 1e9, p.load * 1e12) * 1e-9) for p in pts]
