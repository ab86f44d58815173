"""NLDM characterization on the extracted netlist and the Liberty writer.

One ngspice process per (cell, arc, input edge, corner) sweeps the kit's 7x7 table
(input slew x load) with `alter` of the pre-driver load and the output load, the time
step scaled per point.  Arcs: every input to every output it can toggle, once per
sensitizing state of the other inputs (a `when` condition where there is more than one).
Pin capacitance from the charge a ramp puts into each input; leakage per input state.
"""
import itertools
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths, spec
from ..cells import get as get_cell
from ..cells.base import Cell
from ..flow import ngspice
from . import waveform
from .function import header, pex_netlist

SLEWS = spec.slews()      # ns, 20-80 %: index_1 (the spec's table axes, the kit's own)
LOADS = spec.loads()      # pF: index_2
T0 = 1e-9


def py_expr(function: str) -> str:
    """Liberty function to a Python boolean expression."""
    return (function.replace("!", " not ").replace("*", " and ").replace("+", " or ")
            .replace("^", " != "))


def evaluate(function: str, state: dict[str, int]) -> int:
    if function in ("0", "1"):
        return int(function)
    return int(bool(eval(py_expr(function), {}, {k: bool(v) for k, v in state.items()})))


@dataclass
class Arc:
    pin: str
    out: str
    side: dict[str, int]            # the other inputs' values
    sense: str                      # positive_unate | negative_unate

    @property
    def when(self) -> str:
        return " & ".join(n if v else f"!{n}" for n, v in sorted(self.side.items()))


def arcs(cell: Cell) -> list[Arc]:
    out = []
    for o, fn in cell.function.items():
        for i in cell.inputs:
            others = [p for p in cell.inputs if p != i]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo, hi = evaluate(fn, side | {i: 0}), evaluate(fn, side | {i: 1})
                if lo != hi:
                    out.append(Arc(i, o, side, "positive_unate" if hi else "negative_unate"))
    return out


@dataclass
class Table:
    delay: list[list[float]] = field(default_factory=list)      # ns [slew][load]
    transition: list[list[float]] = field(default_factory=list)
    in_slew: list[float] = field(default_factory=list)           # achieved, ns
    energy: list[list[float]] = field(default_factory=list)      # internal, pJ per transition


def _predriven(cell: Cell, in_rise: bool, corner: str) -> tuple[list[str], float]:
    """Deck lines up to the cell's input node `a`, driven by the extracted pre-driver."""
    head, vdd = header(pex_netlist(cell), corner)
    head += f".include {pex_netlist(get_cell(waveform.PRE)).resolve()}\n"
    v0, v1 = (vdd, 0) if in_rise else (0, vdd)       # the pre-driver inverts
    # The pre-driver has a supply of its own, so VDD's charge is the cell's alone.
    return [head, f"VDD VDD 0 {vdd}", f"VDDP VDDP 0 {vdd}", "VSS VSS 0 0",
            f"VIN in 0 PWL(0 {v0} {T0} {v0} {T0 + 20e-12} {v1})",
            f"XPRE in a VDDP VSS {waveform.PRE}", "CPRE a 0 1f"], vdd


def _deck(cell: Cell, arc: Arc, in_rise: bool, corner: str, curve) -> str:
    lines, vdd = _predriven(cell, in_rise, corner)
    nets = {arc.pin: "a", arc.out: "y"}
    lines.append("CL y 0 1f")
    for n, v in arc.side.items():
        lines.append(f"V{n} {n.lower()}_s 0 {vdd * v}")
        nets[n] = f"{n.lower()}_s"
    lines.append(f"XDUT {' '.join(nets.get(p.name, p.name) for p in cell.pins)} {cell.full_name}")
    out_rise = in_rise == (arc.sense == "positive_unate")
    ie, oe = ("rise" if in_rise else "fall"), ("rise" if out_rise else "fall")
    mid, lo, hi = (vdd * spec.threshold(k) / 100 for k in ("delay", "slew_lower", "slew_upper"))
    lines += [".control", "set noaskquit"]
    for i, s in enumerate(SLEWS):
        lines.append(f"alter cpre = {max(waveform.cap_for(curve, s * 1e-9), 1e-18):.4e}")
        for j, c in enumerate(LOADS):
            t_end = T0 + 4 * s * 1e-9 + 3e4 * c * 1e-12 + 0.5e-9
            step = max(0.5e-12, min(s * 1e-9, 1e4 * c * 1e-12 + 10e-12) / 10)
            lines += [f"alter cl = {c * 1e-12:.4e}", f"tran {step:.3e} {t_end:.3e}",
                      f"meas tran d trig v(a) val={mid} {ie}=1 targ v(y) val={mid} {oe}=1",
                      f"meas tran o20 when v(y)={lo} {oe}=1",
                      f"meas tran o80 when v(y)={hi} {oe}=1",
                      f"meas tran i20 when v(a)={lo} {ie}=1",
                      f"meas tran i80 when v(a)={hi} {ie}=1",
                      f"meas tran q integ i(VDD) from={T0 * 0.9:.3e} to={t_end:.3e}",
                      f"echo JLC_PT {i} {j} $&d $&o20 $&o80 $&i20 $&i80 $&q"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterize_arc(cell: Cell, arc: Arc, in_rise: bool, corner: str, work: Path | None = None,
                     curve: list | None = None) -> Table:
    """One arc and input edge over the 7x7 grid.  `work`: the run folder (default the cell's
    build/cells/<cell>/char); `curve`: the pre-driver calibration of this edge (default the
    cached one of waveform.calibrate)."""
    if curve is None:
        curve = waveform.calibrate(corner)["rise" if in_rise else "fall"]
    name = f"{arc.pin}_{arc.out}_{''.join(map(str, arc.side.values()))}_{'r' if in_rise else 'f'}_{corner}"
    text = ngspice.simulate_text(cell.full_name, _deck(cell, arc, in_rise, corner, curve),
                                 work or paths.cell_dir(cell.full_name) / "char", name)
    t = Table([[0.0] * 7 for _ in SLEWS], [[0.0] * 7 for _ in SLEWS], [0.0] * 7,
              [[0.0] * 7 for _ in SLEWS])
    vdd = ngspice.corner(corner)[1]
    out_rise = in_rise == (arc.sense == "positive_unate")
    seen = 0
    for line in text.splitlines():
        if line.startswith("JLC_PT"):
            _, i, j, d, o20, o80, i20, i80, q = line.split()
            i, j = int(i), int(j)
            t.delay[i][j] = float(d) * 1e9
            t.transition[i][j] = abs(float(o80) - float(o20)) * 1e9
            t.in_slew[i] = abs(float(i80) - float(i20)) * 1e9
            # internal energy (pJ): all that VDD gave, less the load's C V^2 on a rising output
            e = -float(q) * vdd * 1e12
            t.energy[i][j] = e - (LOADS[j] * vdd * vdd if out_rise else 0.0)
            seen += 1
    if seen != len(SLEWS) * len(LOADS):
        raise RuntimeError(f"{cell.full_name} {name}: {seen} of 49 points measured")
    return t


def pin_caps(cell: Cell, corner: str) -> dict[str, tuple[float, float]]:
    """(rise, fall) input capacitance in pF: charge from a 50 ps ramp over the swing."""
    head, vdd = header(pex_netlist(cell), corner)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for k, p in enumerate(cell.inputs):
        t = 1e-9 + k * 4e-9
        lines.append(f"V{p} {p} 0 PWL(0 0 {t} 0 {t + 50e-12} {vdd} {t + 2e-9} {vdd} {t + 2.05e-9} 0)")
    lines.append(f"XDUT {' '.join(p.name for p in cell.pins)} {cell.full_name}")
    for o in cell.outputs:
        lines.append(f"C{o} {o} 0 1f")
    lines.append(f".tran 1p {1e-9 + len(cell.inputs) * 4e-9}")
    for k, p in enumerate(cell.inputs):
        t = 1e-9 + k * 4e-9
        lines.append(f".meas tran qr_{p} integ i(V{p}) from={t - 10e-12} to={t + 1.5e-9}")
        lines.append(f".meas tran qf_{p} integ i(V{p}) from={t + 1.99e-9} to={t + 3.5e-9}")
    lines.append(".end")
    m = ngspice.simulate(cell.full_name, "\n".join(lines) + "\n", paths.cell_dir(cell.full_name) / "char",
                         f"pincap_{corner}")
    return {p: (abs(m[f"qr_{p.lower()}"]) / vdd * 1e12, abs(m[f"qf_{p.lower()}"]) / vdd * 1e12)
            for p in cell.inputs}


def leakage(cell: Cell, corner: str) -> dict[str, float]:
    """Leakage power (pW) per input state ("" for a cell without inputs)."""
    head, vdd = header(pex_netlist(cell), corner)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    lines += [f"V{p} {p} 0 0" for p in cell.inputs]
    lines.append(f"XDUT {' '.join(p.name for p in cell.pins)} {cell.full_name}")
    lines += [".control", "set noaskquit"]
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, bits in enumerate(states):
        lines += [f"alter V{p} dc = {vdd * b}" for p, b in zip(cell.inputs, bits)]
        lines += ["op", f"echo JLC_LEAK {k} $&i(VDD)"]
    lines += [".endc", ".end"]
    text = ngspice.simulate_text(cell.full_name, "\n".join(lines) + "\n",
                                 paths.cell_dir(cell.full_name) / "char", f"leak_{corner}")
    got = dict(re.findall(r"^JLC_LEAK (\d+) (\S+)", text, re.M))
    out = {}
    for k, bits in enumerate(states):
        when = " & ".join(p if b else f"!{p}" for p, b in zip(cell.inputs, bits))
        out[when] = abs(float(got[str(k)])) * vdd * 1e12
    return out


def characterize(cell: Cell, corner: str) -> dict:
    """Everything the Liberty needs of one cell at one corner, as JSON-able data."""
    res = {"cell": cell.full_name, "corner": corner, "leakage": leakage(cell, corner)}
    if cell.kind != "logic":
        return res
    res["pin_caps"] = pin_caps(cell, corner) if cell.inputs else {}
    res["arcs"] = []
    for a in arcs(cell):
        entry = {"pin": a.pin, "out": a.out, "side": a.side, "sense": a.sense, "when": a.when}
        for in_rise in (True, False):
            t = characterize_arc(cell, a, in_rise, corner)
            out_rise = in_rise == (a.sense == "positive_unate")
            key = "rise" if out_rise else "fall"
            entry[f"cell_{key}"] = t.delay
            entry[f"{key}_transition"] = t.transition
            entry[f"{key}_power"] = t.energy
            entry[f"in_slew_{'rise' if in_rise else 'fall'}"] = t.in_slew
        res["arcs"].append(entry)
    res["input_power"] = [{"pin": p, "when": " & ".join(n if v else f"!{n}" for n, v in sorted(side.items())),
                           "rise_power": input_energy(cell, p, side, True, corner),
                           "fall_power": input_energy(cell, p, side, False, corner)}
                          for p, side in quiet_states(cell)]
    return res


def quiet_states(cell: Cell) -> list[tuple[str, dict[str, int]]]:
    """(pin, other inputs) where the pin toggles and no output moves: its energy goes in
    the pin's own internal_power (an internal inverter, say, still switches)."""
    out = []
    for i in cell.inputs:
        others = [p for p in cell.inputs if p != i]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            if all(evaluate(fn, side | {i: 0}) == evaluate(fn, side | {i: 1}) for fn in cell.function.values()):
                out.append((i, side))
    return out


def input_energy(cell: Cell, pin: str, side: dict[str, int], in_rise: bool, corner: str) -> list[float]:
    """Energy (pJ) the cell's supply gives while `pin` toggles with no output moving,
    per input slew of the table (the pre-driver shapes the edge, as for the arcs)."""
    curve = waveform.calibrate(corner)["rise" if in_rise else "fall"]
    lines, vdd = _predriven(cell, in_rise, corner)
    nets = {pin: "a"} | {n: f"{n.lower()}_s" for n in side}
    lines += [f"V{n} {n.lower()}_s 0 {vdd * v}" for n, v in side.items()]
    lines += [f"CL{o} {o} 0 {LOADS[0] * 1e-12}" for o in cell.outputs]
    lines.append(f"XDUT {' '.join(nets.get(p.name, p.name) for p in cell.pins)} {cell.full_name}")
    lines += [".control", "set noaskquit"]
    for k, sl in enumerate(SLEWS):
        t_end = T0 + 4 * sl * 1e-9 + 0.5e-9
        lines += [f"alter cpre = {max(waveform.cap_for(curve, sl * 1e-9), 1e-18):.4e}",
                  f"tran {max(0.5e-12, sl * 1e-10):.3e} {t_end:.3e}",
                  f"meas tran q integ i(VDD) from={T0 * 0.9:.3e} to={t_end:.3e}",
                  f"echo JLC_QIN {k} $&q"]
    lines += [".endc", ".end"]
    name = f"in_{pin}_{''.join(map(str, side.values()))}_{'r' if in_rise else 'f'}_{corner}"
    text = ngspice.simulate_text(cell.full_name, "\n".join(lines) + "\n",
                                 paths.cell_dir(cell.full_name) / "char", name)
    got = dict(re.findall(r"^JLC_QIN (\d+) (\S+)", text, re.M))
    if len(got) != len(SLEWS):
        raise RuntimeError(f"{cell.full_name} {name}: {len(got)} of {len(SLEWS)} points measured")
    return [-float(got[str(k)]) * vdd * 1e12 for k in range(len(SLEWS))]


def results_path(cell: Cell, corner: str) -> Path:
    return paths.BUILD / "char" / corner / f"{cell.full_name}.json"


def store(cell: Cell, corner: str) -> dict:
    res = characterize(cell, corner)
    p = results_path(cell, corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(res))
    return res
