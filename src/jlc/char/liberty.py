"""NLDM characterization on the extracted netlist: the data the Liberty writer reads.

One ngspice process per (cell, pin, state of the other inputs, input edge, corner) sweeps
the table (input slew x the cell's own load axis, spec.cell_loads) with `alter` of the
pre-driver load and the output load.  The cell and the pre-driver are written flat with
their parallel fingers merged (flatnet.py: the same circuit, fewer model evaluations); each
point's largest time step is a tenth of its slower edge and ngspice's error control, made
tight (ngspice.LTE), takes the small steps the faster edge needs where it runs
(char/finestep.py holds both against a fixed fine step, reports/char_accuracy.md).  The input edge comes
from m parallel copies of an extracted pre-driver (waveform.py).  Every point is measured at
the slew its index names: the slew each point got is read back, its pre-driver load is
re-tuned (ROUNDS at most) and the characterization refuses a point left further than
SLEW_TOL from its index, naming it.

The same runs give the pin's capacitance (its charge over the 20-80 % input window over
0.6 VDD, in every state of the other inputs and at every point) and the charge the cell
draws from VDD and through its inputs (internal energy, see `cycle_energy`).  Arcs: every
input to every output it can toggle, once per sensitizing state of the other inputs (a
`when` condition where there is more than one); inputs that toggle with no output moving
get their own energy.  Leakage per input state, inputs held high counted as the kit does.
"""
import itertools
import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import JlcError, paths, spec
from ..cells import get as get_cell
from ..cells.base import Cell
from ..flow import ngspice
from . import flatnet, waveform
from .function import header, pex_netlist

SLEWS = spec.slews()      # ns, 20-80 %: index_1 (the spec's table axes, the kit's own)
LOADS = spec.loads()      # pF: index_2 of a drive-1 cell (spec.cell_loads for the others)
T0 = 0.1e-9              # s: the pre-driver's input edge starts (the operating point holds before)
SLEW_TOL = 0.02           # every point within 2 % of its index slew, or no Liberty
AIM = 0.015               # the re-tuning stops a point within 1.5 %
ROUNDS = 6                # re-tuning rounds of one table, at most
COPIES_MAX = 256          # pre-driver copies, at most
T_TAIL = 0.5e-9           # s: the span's end after the edges, for the supply current to settle
INTEG_C, INTEG_R = 1e-12, 1e9   # F, Ohm: a charge integrator (see _deck)
STEP_DIV = 10             # the largest step: the slower edge over this
CPRE_MIN = 1e-18          # F: the pre-driver's load capacitor is never removed
C_PER_UM = 2.5e-15        # F per um of gate width on a pin: the first guess of its load


def py_expr(function: str) -> str:
    """Liberty function to a Python boolean expression."""
    return (function.replace("!", " not ").replace("*", " and ").replace("+", " or ")
            .replace("^", " != "))


def evaluate(function: str, state: dict[str, int]) -> int:
    if function in ("0", "1"):
        return int(function)
    return int(bool(eval(py_expr(function), {}, {k: bool(v) for k, v in state.items()})))


def when_of(side: dict[str, int]) -> str:
    return " & ".join(n if v else f"!{n}" for n, v in sorted(side.items()))


@dataclass
class Arc:
    pin: str
    out: str
    side: dict[str, int]            # the other inputs' values
    sense: str                      # positive_unate | negative_unate

    @property
    def when(self) -> str:
        return when_of(self.side)

    def out_rise(self, in_rise: bool) -> bool:
        return in_rise == (self.sense == "positive_unate")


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


# ---------------------------------------------------------------- one swept table

@dataclass
class Point:
    """What one point of one input edge measured."""
    in_slew: float                   # ns, 20-80 % at the cell's pin
    q_vdd: float                     # C into the cell from VDD
    q_pins: dict[str, float]         # C into the cell through each input pin
    q_window: float                  # C into the switching pin over its 20-80 % window
    delay: float | None = None       # ns (arcs only)
    transition: float | None = None  # ns


@dataclass
class Sweep:
    """One input edge of one pin in one state over the table."""
    name: str
    in_rise: bool
    loads: list[float]               # pF, the columns
    points: dict[tuple[int, int], Point] = field(default_factory=dict)
    copies: int = 1                  # pre-driver copies

    def table(self, key: str) -> list[list[float]]:
        return [[getattr(self.points[i, j], key) for j in range(len(self.loads))] for i in range(len(SLEWS))]


def pin_load_guess(cell: Cell, pin: str) -> float:
    """F: a first guess of what the pin loads its driver with (gate width in the schematic)."""
    w = sum(m.w for m in cell.mos() if m.g == pin)
    return max(w, 1.0) * C_PER_UM


def _deck(cell: Cell, pin: str, sides: list[dict[str, int]], in_rise: bool, corner: str, copies: int,
          out: str | None, loads: list[float], todo: list[tuple[int, int, int, float]]) -> str:
    """A deck of the points `todo` [(state of the other inputs, slew index, load index,
    pre-driver load F)]: the states by `alter` of their sources, one process for them all."""
    head, vdd = header(None, corner)
    v0, v1 = (vdd, 0) if in_rise else (0, vdd)       # the pre-driver inverts
    # The pre-driver has supplies of its own, so VDD's and VSS's charge is the cell's alone;
    # VPIN (0 V) carries the switching pin's current.  Both are written flat, their parallel
    # fingers merged (flatnet.py): the same circuit, fewer model evaluations.
    pre = pex_netlist(get_cell(waveform.PRE))
    lines = [head, ngspice.LTE, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VDDP VDDP 0 {vdd}", "VSSP VSSP 0 0",
             f"VIN in 0 PWL(0 {v0} {T0} {v0} {T0 + 20e-12} {v1})",
             *flatnet.instance(pre, {"A": "in", "Y": "a", "VDD": "VDDP", "VSS": "VSSP"}, "pre", copies),
             "CPRE a 0 1f", "VPIN a pin_a 0"]
    others = list(sides[0])
    nets = {pin: "pin_a"}
    for n in others:
        lines.append(f"V{n} {n.lower()}_s 0 0")
        nets[n] = f"{n.lower()}_s"
    # The charges that go into the energy, from VDD and through the pass inputs, are integrated
    # by the simulator itself: each source's current into a capacitor (INTEG_C; its resistor
    # only gives the node a DC path, with a time constant of ms), read at the window's ends.
    # The capacitor's charge takes the same integration steps as the cell's charges, so the
    # cell's charge balance holds in it (a trapezoid over the output points does not: it read
    # jlc_inv_4's energy at its fastest slew and largest load 7.6 % high).  The other sources'
    # charges go to `meas integ`.
    sources = {"VDD": "qv", "VPIN": "qp"} | {f"V{n}": f"qs_{n.lower()}" for n in others}
    integ = {v: q for v, q in sources.items()
             if v == "VDD" or (v == "VPIN" and pin in cell.pass_pins) or v[1:] in cell.pass_pins}
    for v, q in integ.items():
        lines += [f"F{q} 0 {q}_n {v} 1", f"C{q} {q}_n 0 {INTEG_C}", f"R{q} {q}_n 0 {INTEG_R}"]
    for o in cell.outputs:
        nets[o] = f"out_{o.lower()}"
        lines.append(f"CL{o} out_{o.lower()} 0 {loads[0] * 1e-12:.4e}")
    lines += flatnet.instance(pex_netlist(cell), {p.name: nets.get(p.name, p.name) for p in cell.pins}, "dut")
    ie = "rise" if in_rise else "fall"
    mid, lo, hi = (vdd * spec.threshold(k) / 100 for k in ("delay", "slew_lower", "slew_upper"))
    win = "from=$&i20 to=$&i80" if in_rise else "from=$&i80 to=$&i20"
    qs = [f"qs_{n.lower()}" for n in others]
    lines += [".control", "set noaskquit"]
    for k, i, j, cpre in todo:
        # the output edge lasts about R C, R some 10 kOhm over the drive: the span follows it
        # (the loads grow with the drive, the edges do not).  The largest step is a tenth of
        # the slower edge: the error control (LTE) takes the small steps the faster one needs
        # where it runs, instead of a fixed small step over the whole span.
        s, c = SLEWS[i], loads[j] / spec.drive(cell.name)
        t_end = float(f"{T0 + 4 * s * 1e-9 + 3e4 * c * 1e-12 + T_TAIL:.3e}")     # as the deck says it
        # no output edge to follow on a quiet toggle: the input edge sets the step
        step = max(0.5e-12, (max(s * 1e-9, 1e4 * c * 1e-12 + 10e-12) if out else s * 1e-9) / STEP_DIV)
        span = f"from={T0 * 0.9:.3e} to={t_end:.3e}"
        lines += [f"alter cpre = {cpre:.4e}"] + [f"alter V{n} dc = {vdd * sides[k][n]}" for n in others]
        if out:
            lines.append(f"alter cl{out.lower()} = {loads[j] * 1e-12:.4e}")
        lines += [f"tran {step:.3e} {t_end:.3e}",
                  f"meas tran i20 when v(a)={lo} {ie}=1", f"meas tran i80 when v(a)={hi} {ie}=1",
                  f"meas tran qw integ i(VPIN) {win}"]
        for v, q in sources.items():
            if v in integ:      # (the last point a picosecond before the end: `at` the end may miss)
                lines += [f"meas tran {q}a find v({q}_n) at={T0 * 0.9:.3e}",
                          f"meas tran {q}b find v({q}_n) at={t_end - 1e-12:.6e}",
                          f"let {q} = ({q}b - {q}a) * {INTEG_C}"]
            else:
                lines.append(f"meas tran {q} integ i({v}) {span}")
        got = "$&i20 $&i80 $&qv $&qp $&qw" + "".join(f" $&{q}" for q in qs)
        if out:
            o = f"v(out_{out.lower()})"
            oe = "rise" if evaluate(cell.function[out], sides[k] | {pin: int(in_rise)}) else "fall"
            lines += [f"meas tran d trig v(a) val={mid} {ie}=1 targ {o} val={mid} {oe}=1",
                      f"meas tran o20 when {o}={lo} {oe}=1", f"meas tran o80 when {o}={hi} {oe}=1"]
            got += " $&d $&o20 $&o80"
        lines.append(f"echo JLC_PT {k} {i} {j} {got}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _parse(text: str, pin: str, others: list[str], out: bool) -> dict[tuple[int, int, int], Point]:
    got = {}
    for line in text.splitlines():
        if not line.startswith("JLC_PT"):
            continue
        f = line.split()[1:]
        k, i, j = int(f[0]), int(f[1]), int(f[2])
        v = [float(x) for x in f[3:]]
        i20, i80, qv, qp, qw = v[:5]
        q_pins = {pin: qp} | {n: -v[5 + m] for m, n in enumerate(others)}   # a source's i() flows out of the cell
        p = Point(abs(i80 - i20) * 1e9, -qv, q_pins, abs(qw))
        if out:
            d, o20, o80 = v[5 + len(others):]
            p.delay, p.transition = d * 1e9, abs(o80 - o20) * 1e9
        got[k, i, j] = p
    return got


def slew_errors(name: str, loads: list[float], points: dict[tuple[int, int], Point],
                tol: float = SLEW_TOL) -> list[str]:
    """Every point whose input slew is further than `tol` from its index (empty: all good)."""
    out = []
    for (i, j), p in sorted(points.items()):
        dev = p.in_slew / SLEWS[i] - 1
        if not abs(dev) <= tol:
            out.append(f"{name}: slew index {SLEWS[i]} ns, load {loads[j]} pF measured at "
                       f"{p.in_slew:.4f} ns ({dev:+.1%}, limit {tol:.0%})")
    return out


def sweep(cell: Cell, pin: str, sides: list[dict[str, int]], in_rise: bool, corner: str, out: str | None,
          curve: list, work: Path, name: str, memo: dict | None = None,
          region: tuple[int, int] | None = None) -> list[Sweep]:
    """One input edge over the table in each state of the other inputs (`sides`), every point
    at its index slew (or an error naming it).  out None: a quiet toggle, the first load only.
    `memo`: what the pin loaded the pre-driver with in the sweeps of this cell so far
    ((pin, edge) -> {(slew, load index): F}), the next sweep's first guess; one cell's
    characterization passes one memo through, so its result depends on nothing run before.
    `region` (slews, loads): only the table's first slews and loads (the clock buffers' sizing)."""
    memo = {} if memo is None else memo
    loads = spec.cell_loads(cell.name) if out else spec.cell_loads(cell.name)[:1]
    n_slews, n_loads = region or (len(SLEWS), len(loads))
    loads = loads[:n_loads]
    want = {(k, i, j): SLEWS[i] * 1e-9 for k in range(len(sides))
            for i in range(n_slews) for j in range(len(loads))}
    # what the pin loaded the pre-driver with in an earlier sweep of it (or a guess)
    seen = memo.get((pin, in_rise), {})
    first = pin_load_guess(cell, pin)
    guess = {p: seen.get(p[1:], seen.get((p[1], 0), first)) for p in want}
    copies = 1
    while copies * waveform.load_for(curve, SLEWS[0] * 1e-9) < 1.25 * max(guess.values()) and copies < COPIES_MAX:
        copies *= 2
    points: dict[tuple[int, int, int], Point] = {}
    while True:
        cpre = {p: max(copies * waveform.load_for(curve, s) - guess[p], CPRE_MIN) for p, s in want.items()}
        todo, more = list(want), False
        for rnd in range(ROUNDS):
            run = f"{name}_m{copies}_r{rnd}"
            deck = _deck(cell, pin, sides, in_rise, corner, copies, out, loads, [(*p, cpre[p]) for p in todo])
            got = _parse(ngspice.simulate_text(cell.full_name, deck, work, run), pin, list(sides[0]), bool(out))
            if set(got) != set(todo):
                raise JlcError(cell.full_name, f"{name}: {len(got)} of {len(todo)} points measured "
                               f"(deck {work / run}.cir)")
            points.update(got)
            nxt = []
            for p in todo:
                s = got[p].in_slew * 1e-9
                if abs(s / want[p] - 1) <= AIM:
                    continue
                # the node's load grows by what the curve says the slew asks of one copy
                c = cpre[p] + copies * (waveform.load_for(curve, want[p]) - waveform.load_for(curve, s))
                if c < CPRE_MIN and s > want[p]:
                    more = True         # too slow with no load of its own: more copies
                cpre[p] = max(c, CPRE_MIN)
                nxt.append(p)
            if more or not nxt:
                break
            todo = nxt
        if not more or copies >= COPIES_MAX:
            break
        # as many copies as the pin's load asks at the fastest point, a quarter to spare
        need = max((copies * waveform.load_for(curve, points[p].in_slew * 1e-9) - cpre[p])
                   / waveform.load_for(curve, want[p]) for p in want)
        copies = min(COPIES_MAX, max(2 * copies, 2 ** (1 + int(1.25 * need).bit_length())))
    memo[pin, in_rise] = {
        p[1:]: max(copies * waveform.load_for(curve, points[p].in_slew * 1e-9) - cpre[p], 0.0) for p in want}
    res = []
    for k, side in enumerate(sides):
        label = name if len(sides) == 1 else f"{name} when {when_of(side)}"
        sw = Sweep(label, in_rise, loads, {(i, j): p for (kk, i, j), p in points.items() if kk == k}, copies)
        bad = slew_errors(f"{cell.full_name} {label}", loads, sw.points)
        if bad:
            raise JlcError(cell.full_name, "input slew off its index (" + str(len(bad)) + " points): "
                           + "; ".join(bad[:4]))
        res.append(sw)
    return res


# ---------------------------------------------------------------- energy and capacitance

def cycle_energy(vdd: float, load_pf: float, rise: Point, fall: Point, out_rises_on: str,
                 pass_pins: list[str]) -> float:
    """Internal energy (pJ) of one output cycle at one point: the charge the cell draws from
    VDD on both edges, plus the charge it draws through the inputs that feed a node by a
    channel (pass_pins) on the edge where the output rises, times VDD, less the load's C V^2.
    `out_rises_on`: "rise" or "fall", the input edge on which the output rises."""
    up = rise if out_rises_on == "rise" else fall
    q = rise.q_vdd + fall.q_vdd + sum(max(0.0, up.q_pins.get(p, 0.0)) for p in pass_pins)
    return (q * vdd - load_pf * 1e-12 * vdd * vdd) * 1e12


ENERGY_DIGIT = 1e-5       # pJ: the Liberty's last written digit of energy


def energy_errors(name: str, table: list[list[float]]) -> list[str]:
    """Every point where the cell's supplies are said to give back energy: below zero by half
    the last written digit or more (nearer zero it is written as 0; empty: none)."""
    return [f"{name}: internal energy {e:.6f} pJ at slew index {i}, load index {j} is negative"
            for i, row in enumerate(table) for j, e in enumerate(row) if not e > -ENERGY_DIGIT / 2]


def window_cap(p: Point, vdd: float) -> float:
    """pF: the pin's charge over its 20-80 % window over the swing of that window."""
    lo, hi = spec.threshold("slew_lower"), spec.threshold("slew_upper")
    return p.q_window / ((hi - lo) / 100 * vdd) * 1e12


# ---------------------------------------------------------------- the cell

def characterize_arc(cell: Cell, arc: Arc, in_rise: bool, corner: str, work: Path | None = None,
                     curve: list | None = None, memo: dict | None = None,
                     region: tuple[int, int] | None = None) -> Sweep:
    """One arc and input edge over the table.  `work`: the run folder (default the cell's
    build/cells/<cell>/char); `curve`: the pre-driver calibration of this edge (default the
    cached one of waveform.calibrate)."""
    if curve is None:
        curve = waveform.calibrate(corner)["rise" if in_rise else "fall"]
    name = f"{arc.pin}_{arc.out}_{''.join(map(str, arc.side.values()))}_{'r' if in_rise else 'f'}_{corner}"
    return sweep(cell, arc.pin, [arc.side], in_rise, corner, arc.out, curve,
                 work or paths.cell_dir(cell.full_name) / "char", name, memo, region)[0]


def quiet_toggles(cell: Cell, pin: str, sides: list[dict[str, int]], in_rise: bool, corner: str,
                  memo: dict | None = None, work: Path | None = None) -> list[Sweep]:
    """The pin toggling in each of `sides` with no output moving (one process)."""
    curve = waveform.calibrate(corner)["rise" if in_rise else "fall"]
    name = f"in_{pin}_{'r' if in_rise else 'f'}_{corner}"
    return sweep(cell, pin, sides, in_rise, corner, None, curve, work or paths.cell_dir(cell.full_name) / "char",
                 name, memo)


def leakage(cell: Cell, corner: str, work: Path | None = None) -> dict[str, float]:
    """Leakage power (pW) per input state ("" for a cell without inputs): from VDD and from
    the inputs held high, as the kit counts it."""
    head, vdd = header(pex_netlist(cell), corner)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    lines += [f"V{p} {p} 0 0" for p in cell.inputs]
    lines.append(f"XDUT {' '.join(p.name for p in cell.pins)} {cell.full_name}")
    lines += [".control", "set noaskquit"]
    states = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    for k, bits in enumerate(states):
        lines += [f"alter V{p} dc = {vdd * b}" for p, b in zip(cell.inputs, bits)]
        lines += ["op", f"echo JLC_LEAK {k} $&i(VDD)" + "".join(f" $&i(V{p})" for p in cell.inputs)]
    lines += [".endc", ".end"]
    text = ngspice.simulate_text(cell.full_name, "\n".join(lines) + "\n",
                                 work or paths.cell_dir(cell.full_name) / "char", f"leak_{corner}")
    got = {int(m.group(1)): [float(x) for x in m.group(2).split()]
           for m in re.finditer(r"^JLC_LEAK (\d+) (.+)$", text, re.M)}
    if len(got) != len(states):
        raise JlcError(cell.full_name, f"leakage at {corner}: {len(got)} of {len(states)} states")
    out = {}
    for k, bits in enumerate(states):
        when = " & ".join(p if b else f"!{p}" for p, b in zip(cell.inputs, bits))
        i_vdd, *i_in = got[k]
        # a source's current flows out of the cell: minus is what the cell draws
        out[when] = -(i_vdd + sum(i for i, b in zip(i_in, bits) if b)) * vdd * 1e12
    return out


def characterize(cell: Cell, corner: str, work: Path | None = None) -> dict:
    """Everything the Liberty needs of one cell at one corner, as JSON-able data.  `work`: the
    run folder (default the cell's build/cells/<cell>/char)."""
    res = {"cell": cell.full_name, "corner": corner, "leakage": leakage(cell, corner, work)}
    if cell.kind != "logic":
        return res
    vdd = ngspice.corner(corner)[1]
    caps = {p: {"rise": [], "fall": []} for p in cell.inputs}
    memo: dict = {}           # the pre-driver loads seen so far, this cell's alone
    pass_pins = cell.pass_pins
    res["arcs"], res["input_power"], res["copies"] = [], [], {}
    for a in arcs(cell):
        sw = {r: characterize_arc(cell, a, r, corner, work, memo=memo) for r in (True, False)}
        entry = {"pin": a.pin, "out": a.out, "side": a.side, "sense": a.sense, "when": a.when,
                 "loads": sw[True].loads}
        for r, s in sw.items():
            key = "rise" if a.out_rise(r) else "fall"
            entry[f"cell_{key}"], entry[f"{key}_transition"] = s.table("delay"), s.table("transition")
            entry[f"in_slew_{'rise' if r else 'fall'}"] = s.table("in_slew")
            caps[a.pin]["rise" if r else "fall"] += [window_cap(p, vdd) for p in s.points.values()]
            res["copies"][s.name] = s.copies
        up = "rise" if a.out_rise(True) else "fall"
        cyc = [[cycle_energy(vdd, c, sw[True].points[i, j], sw[False].points[i, j], up, pass_pins)
                for j, c in enumerate(sw[True].loads)] for i in range(len(SLEWS))]
        bad = energy_errors(f"{cell.full_name} {a.pin}->{a.out} when {a.when or '-'} at {corner}", cyc)
        if bad:
            raise JlcError(cell.full_name, "; ".join(bad[:4]))
        # the kit's split: each output edge carries half the cycle's internal energy
        entry["rise_power"] = entry["fall_power"] = [[e / 2 for e in row] for row in cyc]
        res["arcs"].append(entry)
    quiet = quiet_states(cell)
    for p in cell.inputs:
        sides = [side for q, side in quiet if q == p]
        if not sides:
            continue
        sw = {r: quiet_toggles(cell, p, sides, r, corner, memo, work) for r in (True, False)}
        for k, side in enumerate(sides):
            cyc = [(sw[True][k].points[i, 0].q_vdd + sw[False][k].points[i, 0].q_vdd) * vdd * 1e12
                   for i in range(len(SLEWS))]
            bad = energy_errors(f"{cell.full_name} {p} when {when_of(side)} at {corner}", [[e] for e in cyc])
            if bad:
                raise JlcError(cell.full_name, "; ".join(bad[:4]))
            res["input_power"].append({"pin": p, "when": when_of(side), "rise_power": [e / 2 for e in cyc],
                                       "fall_power": [e / 2 for e in cyc]})
        for r, ss in sw.items():
            for s in ss:
                caps[p]["rise" if r else "fall"] += [window_cap(q, vdd) for q in s.points.values()]
                res["copies"][s.name] = s.copies
    res["pin_caps"] = cap_ranges(caps)
    return res


def cap_ranges(caps: dict) -> dict:
    """{pin: {"rise"|"fall": [least, greatest]}} of the capacitances measured in every state
    and at every point (the Liberty's rise/fall_capacitance_range; its capacitance the
    greatest)."""
    return {p: {k: [min(v), max(v)] for k, v in c.items()} for p, c in caps.items()}


def results_path(cell: Cell, corner: str) -> Path:
    return paths.BUILD / "char" / corner / f"{cell.full_name}.json"


def store(cell: Cell, corner: str) -> dict:
    res = characterize(cell, corner)
    p = results_path(cell, corner)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(res))
    return res
