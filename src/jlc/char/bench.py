"""Benches for Liberty entries, written apart from the characterizer (char/liberty.py) so
that an error there does not repeat itself here (they share its deck header and waveform
reader, not its drive, states or measurements): the kit's own
sg13g2_inv_4 schematic drives the pin through a fixed capacitor, one state per deck, the
waveform written out and integrated in Python; leakage from a plain operating point.

Pin capacitance: the pin's charge over its 20-80 % window over 0.6 VDD, the definition
the Liberty states; a measurement in any state and at any point must fall inside the
Liberty's rise/fall_capacitance_range.  Leakage: VDD and the inputs held high.
"""
from pathlib import Path

from .. import JlcError, paths, spec
from ..cells.base import Cell
from ..flow import ngspice
from .function import header, pex_netlist
from .waveform import read_wrdata

KIT_SPICE = paths.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_DRIVER = "sg13g2_inv_4"         # .subckt sg13g2_inv_4 Y A VDD VSS
T_EDGE = 1e-9


def _waveform(path: Path) -> list[tuple[float, float, float]]:
    """(t, v(a), i(vpin)) rows of a wrdata file (each vector after its own time column); a
    line that is not four numbers is an error naming the file and line (waveform.read_wrdata)."""
    return [(f[0], f[1], f[3]) for f in read_wrdata(path, 4)]


def _crossing(rows, level: float, rising: bool) -> float:
    for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise ValueError(f"v(a) never crosses {level}")


def window_charge(rows, lo: float, hi: float, rising: bool) -> tuple[float, float]:
    """(charge over the lo..hi window of v(a), 20-80 % time) by the trapezoid rule."""
    ta, tb = sorted((_crossing(rows, lo, rising), _crossing(rows, hi, rising)))
    q = 0.0
    for (t0, _, i0), (t1, _, i1) in zip(rows, rows[1:]):
        a, b = max(t0, ta), min(t1, tb)
        if b <= a:
            continue
        f = lambda t: i0 + (i1 - i0) * (t - t0) / (t1 - t0)
        q += (f(a) + f(b)) / 2 * (b - a)
    return q, tb - ta


def pin_cap(cell: Cell, pin: str, side: dict[str, int], in_rise: bool, corner: str, work: Path,
            c_drive: float = 20e-15, load_pf: float = 0.001) -> tuple[float, float]:
    """(capacitance pF, input slew ns) of one pin in one state, every output loaded by load_pf."""
    head, vdd = header(pex_netlist(cell), corner)
    v0, v1 = (vdd, 0) if in_rise else (0, vdd)          # the driver inverts
    lines = [head + f".include {KIT_SPICE}\n", f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VDRV vd 0 {vdd}",
             f"VIN in 0 PWL(0 {v0} {T_EDGE} {v0} {T_EDGE + 30e-12} {v1})",
             f"XDRV a in vd 0 {KIT_DRIVER}", f"CDRV a 0 {c_drive}", "VPIN a p 0"]
    nets = {pin: "p"}
    for n, v in side.items():
        lines.append(f"VS_{n} s_{n} 0 {vdd * v}")
        nets[n] = f"s_{n}"
    for o in cell.outputs:
        lines.append(f"CL_{o} o_{o} 0 {load_pf * 1e-12}")
        nets[o] = f"o_{o}"
    lines.append(f"XDUT {' '.join(nets.get(p.name, p.name) for p in cell.pins)} {cell.full_name}")
    data = work / f"cap_{pin}_{''.join(map(str, side.values()))}_{'r' if in_rise else 'f'}.txt"
    lines += [".control", "set noaskquit", f"tran 0.2p {T_EDGE + 3e-9}",
              f"wrdata {data.resolve()} v(a) i(VPIN)", ".endc", ".end"]
    ngspice.simulate_text(cell.full_name, "\n".join(lines) + "\n", work, data.stem)
    lo, hi = (vdd * spec.threshold(k) / 100 for k in ("slew_lower", "slew_upper"))
    q, slew = window_charge(_waveform(data), lo, hi, in_rise)
    return abs(q) / (hi - lo) * 1e12, slew * 1e9


def leakage(cell: Cell, state: dict[str, int], corner: str, work: Path) -> dict[str, float]:
    """pW in one input state: {"VDD": from VDD, "inputs": from the inputs held high}."""
    head, vdd = header(pex_netlist(cell), corner)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    lines += [f"VI_{p} {p} 0 {vdd * state[p]}" for p in cell.inputs]
    lines.append(f"XDUT {' '.join(p.name for p in cell.pins)} {cell.full_name}")
    lines += [".control", "set noaskquit", "op", "print i(VDD)"]
    lines += [f"print i(VI_{p})" for p in cell.inputs]
    lines += [".endc", ".end"]
    name = "leak_" + "".join(str(state[p]) for p in cell.inputs)
    text = ngspice.simulate_text(cell.full_name, "\n".join(lines) + "\n", work, name)
    cur = {}
    for n, line in enumerate(text.splitlines(), 1):
        f = line.replace("=", " ").split()
        if len(f) == 2 and f[0].lower().startswith("i(v"):
            try:
                cur[f[0].lower()[2:-1]] = float(f[1])
            except ValueError:
                raise JlcError(cell.full_name, f"{work / name}.log:{n}: leakage bench current does not "
                                               f"parse: {line.strip()!r}") from None
    if "vdd" not in cur or any(f"vi_{p.lower()}" not in cur for p in cell.inputs):
        raise JlcError(cell.full_name, f"leakage bench: no currents in {work / name}.log")
    return {"VDD": -cur["vdd"] * vdd * 1e12,
            "inputs": -sum(cur[f"vi_{p.lower()}"] for p in cell.inputs if state[p]) * vdd * 1e12}
