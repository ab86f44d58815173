"""The textbook chapter's analyses ("Designing Combinational Logic Gates in CMOS") reproduced
on our extracted cells: the four-input NAND's output capacitance (Example 4.5, Tables 4.1
and 4.2; see breakdown), NOR2 switching activity (section 4.4.1, Table 4.5) and the
short-circuit energy against the input/output slew ratio (section 4.4.3, Fig. 4.52).

NOR2 activity: VECTORS input pairs from a seeded generator (each bit 1 with probability
BIAS), one every 1 / RATE; the output's 0 -> 1 transitions counted from the logic function and
from the simulated extracted jlc_nor2_1 (ideal input sources with EDGE ramps, the output
driving one input of our extracted jlc_inv_1), against the chapter's 3/16; the simulated
supply power against C_L V^2 f P(0->1), C_L the output node's capacitance from an AC analysis
of the same circuit (node_capacitance).

Short-circuit energy: jlc_inv_1 and jlc_inv_4 driving a capacitor of FANOUT x their own
input capacitance (the committed Liberty's), a linear input ramp of 10-90 % time t_in, rise
then fall; the direct-path charge is the supply's charge that does not go to the load: from
VDD while the output falls, into VSS while it rises.  Energy per cycle (VDD x the charge from
VDD over both edges), normalised to the cycle with a T_STEP input (the chapter's zero-input-
rise-time case), against r = t_in / t_out (t_out: the output's 10-90 % time, the mean of both
edges).
"""
import math
import random
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, cells, paths, spec
from ..flow import ngspice
from .function import header, pex_netlist

REPORT = paths.REPORTS / "chapter.md"
PLOT = paths.REPORTS / "chapter_short_circuit.svg"
TYP = spec.used("function")[0]

# ---- NOR2 switching activity ------------------------------------------------------------

VECTORS = 512
SEED = 1
BIAS = 0.5                    # each input bit is 1 with this probability (uniform: the chapter's)
RATE = 1e9                    # vectors per second
EDGE = 50e-12
AC_HZ = 100e6
P01 = 3 / 16                  # the chapter's Eq. 4.29


def vectors(n: int = VECTORS, seed: int = SEED, bias: float = BIAS) -> list[tuple[int, int]]:
    rng = random.Random(seed)
    return [(int(rng.random() < bias), int(rng.random() < bias)) for _ in range(n)]


def nor(a: int, b: int) -> int:
    return int(not (a or b))


def rises(vecs: list[tuple[int, int]]) -> int:
    """Output 0 -> 1 transitions between consecutive vectors (the logic function's)."""
    out = [nor(*v) for v in vecs]
    return sum(1 for x, y in zip(out, out[1:]) if x == 0 and y == 1)


def _pwl(bits: list[int], vdd: float) -> str:
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        t = k / RATE
        if bits[k] != bits[k - 1]:
            pts += [(t, bits[k - 1] * vdd), (t + EDGE, bits[k] * vdd)]
    return "PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in pts) + ")"


def _nor_deck(corner: str) -> tuple[str, float]:
    nor2, inv = cells.get("nor2_1"), cells.get("inv_1")
    head, vdd = header(pex_netlist(nor2), corner)
    head += f".include {pex_netlist(inv).resolve()}\n"
    pins = lambda c, nets: " ".join(nets.get(p.name, p.name) for p in c.pins)
    # the load inverter on a supply of its own: VDD's power is the NOR2's alone
    body = [head, "VSS VSS 0 0", f"VDDL VDDL 0 {vdd}", f"XN {pins(nor2, {'Y': 'Y'})} {nor2.full_name}",
            f"XL {pins(inv, {'A': 'Y', 'Y': 'Z', 'VDD': 'VDDL'})} {inv.full_name}"]
    return "\n".join(body), vdd


HELD_AT = (0.1, 0.9)          # fractions of VDD a node is held at for an AC capacitance: the mean over the swing


def held_capacitance(cell: str, deck: str, node: str, vdd: float, work: Path, tag: str) -> float:
    """A node's capacitance (F): `deck` (every line but the node's source, no .control) with
    the node held by a source carrying 1 V AC at each of HELD_AT x VDD; Im(I) / (2 pi AC_HZ),
    the mean of the two.  A missing line or a capacitance that is not positive is an error
    naming the log."""
    got = []
    for k, frac in enumerate(HELD_AT):
        text = deck + (f"\nVHELD {node} 0 DC {frac * vdd:.4f} AC 1\n.control\nac lin 1 {AC_HZ:.4e} {AC_HZ:.4e}\n"
                       f"let ch = -imag(i(vheld)) / (2 * pi * {AC_HZ:.4e})\necho JLC_CHELD $&ch\n.endc\n.end\n")
        out = ngspice.simulate_text(cell, text, work, f"{tag}_{k}")
        lines = [l.split() for l in out.splitlines() if l.startswith("JLC_CHELD ")]
        if len(lines) != 1 or len(lines[0]) != 2:
            raise JlcError(cell, f"{work}/{tag}_{k}.log: no single JLC_CHELD line")
        c = float(lines[0][1])
        if not c > 0:
            raise JlcError(cell, f"{work}/{tag}_{k}.log: node capacitance {c} F is not positive")
        got.append(c)
    return sum(got) / len(got)


def node_capacitance(corner: str, work: Path) -> float:
    """The output node's capacitance (F): both inputs low (as while the output rises), Y held
    at each of HELD_AT x VDD (held_capacitance).  Not at VDD / 2: there the load inverter sits
    at its switching point, its gain multiplying its gate-drain capacitance, which no
    full-swing edge sees for long."""
    deck, vdd = _nor_deck(corner)
    return held_capacitance("jlc_nor2_1", deck + f"\nVDD VDD 0 {vdd}\nVA A 0 0\nVB B 0 0", "Y", vdd, work,
                            f"cap_{corner}")


@dataclass
class Activity:
    vectors: int
    rises_logic: int
    rises_sim: int
    power: float              # W: the supply's mean power over the run
    c_load: float             # F
    vdd: float

    @property
    def p01(self) -> float:
        return self.rises_logic / (self.vectors - 1)

    @property
    def predicted(self) -> float:
        """C_L V^2 f P(0->1), f the vector rate."""
        return self.c_load * self.vdd ** 2 * RATE * self.p01


def activity(corner: str, work: Path, vecs: list[tuple[int, int]] | None = None) -> Activity:
    """The NOR2 run: the output's rising crossings of VDD / 2 counted, the supply's mean power."""
    from .waveform import read_wrdata
    vecs = vecs or vectors()
    deck, vdd = _nor_deck(corner)
    t_end = len(vecs) / RATE
    data = (work / f"y_{corner}.txt").resolve()
    deck += (f"\nVDD VDD 0 {vdd}\nVA A 0 {_pwl([a for a, _ in vecs], vdd)}\n"
             f"VB B 0 {_pwl([b for _, b in vecs], vdd)}\n"
             f".control\nset wr_singlescale\ntran 2p {t_end:.6e} 0 10p\n"
             f"meas tran ivdd avg i(VDD) from=0 to={t_end:.6e}\nwrdata {data} v(Y)\n.endc\n.end\n")
    work.mkdir(parents=True, exist_ok=True)
    meas = ngspice.simulate("jlc_nor2_1", deck, work, f"activity_{corner}")
    if "ivdd" not in meas:
        raise JlcError("jlc_nor2_1", f"{work}/activity_{corner}.log: no supply current measured")
    rows = read_wrdata(data, 2)
    mid = vdd / 2
    ups = sum(1 for (_, a), (_, b) in zip(rows, rows[1:]) if a < mid <= b)
    return Activity(len(vecs), rises(vecs), ups, -meas["ivdd"] * vdd, node_capacitance(corner, work), vdd)


# ---- short-circuit energy ------------------------------------------------------------------

T_IN = (1e-12, 10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12, 1280e-12, 2560e-12)  # 10-90 % ramps
T_STEP = T_IN[0]              # the normalisation: an input of T_STEP, the chapter's zero rise time
FANOUT = 4
INVERTERS = ("inv_1", "inv_4")
T_RISE_AT = 0.5e-9            # the input starts rising here
HALF = 8e-9                   # and falls this much later; the cycle is 2 HALF (a ramp fits in it)


def pin_cap(name: str, corner: str) -> float:
    """Our inverter's input capacitance at `corner` (F), from the committed Liberty."""
    from ..views import libparse as lp
    from ..views.liberty import lib_path
    d = lp.cell_data(lib_path(corner).read_text(), cells.get(name).full_name)
    if d is None or "A" not in d["caps"]:
        raise JlcError(f"jlc_{name}", f"no pin A capacitance in {lib_path(corner)}")
    return d["caps"]["A"] * 1e-12


@dataclass
class Edge:
    t_in: float               # s, 10-90 %
    t_out: float              # s, the output's 10-90 % time, mean of both edges
    e_cycle: float            # J, from VDD over the cycle
    e_direct: float           # J, the direct-path (short-circuit) part

    @property
    def r(self) -> float:
        return self.t_in / self.t_out


def short_circuit(name: str, corner: str, t_in: float, work: Path) -> Edge:
    cell = cells.get(name)
    head, vdd = header(pex_netlist(cell), corner)
    load = FANOUT * pin_cap(name, corner)
    ramp = t_in / 0.8                      # 0-100 % of a linear ramp whose 10-90 % is t_in
    t_fall = T_RISE_AT + HALF
    end = t_fall + HALF
    lo, hi = 0.1 * vdd, 0.9 * vdd
    nets = {"A": "A", "Y": "Y"}
    deck = "\n".join([
        head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
        f"VA A 0 PWL(0 0 {T_RISE_AT:.6e} 0 {T_RISE_AT + ramp:.6e} {vdd} {t_fall:.6e} {vdd} {t_fall + ramp:.6e} 0)",
        f"X1 {' '.join(nets.get(p.name, p.name) for p in cell.pins)} {cell.full_name}", f"CL Y 0 {load:.6e}",
        f".tran 1p {end + 0.1e-9:.6e}",    # past the last window: a run ending on it stalled at its last step
        # output falls while the input rises: all charge from VDD is direct-path charge
        f".meas tran q_vdd_fall integ i(VDD) from={T_RISE_AT:.6e} to={t_fall:.6e}",
        # output rises while the input falls: the charge into VSS is direct-path charge
        f".meas tran q_vdd_rise integ i(VDD) from={t_fall:.6e} to={end:.6e}",
        f".meas tran q_vss_rise integ i(VSS) from={t_fall:.6e} to={end:.6e}",
        f".meas tran f90 when v(Y)={hi} fall=1", f".meas tran f10 when v(Y)={lo} fall=1",
        f".meas tran r10 when v(Y)={lo} rise=1", f".meas tran r90 when v(Y)={hi} rise=1", ".end"])
    m = ngspice.simulate(cell.full_name, deck + "\n", work, f"sc_{corner}_{t_in * 1e12:.0f}ps")
    need = ("q_vdd_fall", "q_vdd_rise", "q_vss_rise", "f90", "f10", "r10", "r90")
    miss = [k for k in need if k not in m]
    if miss:
        raise JlcError(cell.full_name, f"{work}: no {', '.join(miss)} measured")
    t_out = ((m["f10"] - m["f90"]) + (m["r90"] - m["r10"])) / 2
    q_fall, q_rise, q_vss = abs(m["q_vdd_fall"]), abs(m["q_vdd_rise"]), abs(m["q_vss_rise"])
    return Edge(t_in, t_out, vdd * (q_fall + q_rise), vdd * (q_fall + q_vss))


def curve(name: str, corner: str, work: Path) -> list[Edge]:
    return [short_circuit(name, corner, t, work) for t in T_IN]


def near_one(edges: list[Edge]) -> tuple[float, float]:
    """(energy per cycle over the step input's, direct-path share) at r = 1, linear in
    log r between the two points around it."""
    base = edges[0].e_cycle
    pts = sorted((math.log(e.r), e.e_cycle / base, e.e_direct / e.e_cycle) for e in edges[1:])
    for (x0, n0, s0), (x1, n1, s1) in zip(pts, pts[1:]):
        if x0 <= 0 <= x1:
            w = (0 - x0) / (x1 - x0)
            return n0 + w * (n1 - n0), s0 + w * (s1 - s0)
    raise JlcError(None, f"r = 1 not inside the sweep (r from {math.exp(pts[0][0]):.3g} to {math.exp(pts[-1][0]):.3g})")


# ---- reports/chapter.md ------------------------------------------------------------------

BOUND = 1 / 16                # the NOR2 count within 1/16 of 3/16 (the sample's spread is far smaller)
RULE = 0.20                   # the chapter's rule: at r near 1 the short-circuit part stays below 10-20 %


SUM_TOL = 0.10                # the Table 4.1 sum within 10 % of the simulated total


def jobs() -> list[tuple]:
    corners = spec.used("function")
    return ([("nand4", c) for c in corners] + [("activity", c) for c in corners]
            + [("short", n, c) for n in INVERTERS for c in corners])


def measure(job: tuple) -> dict:
    work = paths.BUILD / "chapter" / "_".join(job)
    if job[0] == "nand4":
        return {"terms": breakdown(job[1], work), "simulated": simulated_load(job[1], work),
                "gate": gate_parameters(job[1], work)}
    if job[0] == "activity":
        a = activity(job[1], work)
        return {"activity": a.__dict__}
    return {"edges": [e.__dict__ for e in curve(job[1], job[2], work)]}


def nand4_lines(res: dict) -> list[str]:
    corners = spec.used("function")
    head = "| term | chapter (fF, H->L) | " + " | ".join(f"ours {c} (fF)" for c in corners) + " |"
    lines = [head, "|---|---|" + "---|" * len(corners)]
    for k in CHAPTER_41:
        chap = "-" if CHAPTER_41[k] is None else f"{CHAPTER_41[k]:g}"
        lines.append(f"| {k} | {chap} | " + " | ".join(f"{res[('nand4', c)]['terms'][k] * 1e15:.3f}"
                                                       for c in corners) + " |")
    lines.append("| simulated total (charge from VDD / VDD) | - | " + " | ".join(
        f"{res[('nand4', c)]['simulated'] * 1e15:.3f}" for c in corners) + " |")
    lines.append("| C_L / simulated | - | " + " | ".join(
        f"{res[('nand4', c)]['terms']['C_L'] / res[('nand4', c)]['simulated']:.3f}" for c in corners) + " |")
    lines += ["", "| figure | chapter (5 V) | " + " | ".join(f"ours {c}" for c in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for k in CHAPTER_42:
        lines.append(f"| {k} | {CHAPTER_42[k]:g} | " + " | ".join(f"{res[('nand4', c)]['gate'][k]:.4g}"
                                                              for c in corners) + " |")
    lines.append("| V_M / VDD | " + f"{CHAPTER_42['V_M (V)'] / CHAPTER_42['VDD (V)']:.3f} | " + " | ".join(
        f"{res[('nand4', c)]['gate']['V_M (V)'] / res[('nand4', c)]['gate']['VDD (V)']:.3f}" for c in corners) + " |")
    return lines


def activity_rows(res: dict) -> list[str]:
    out = []
    for c in spec.used("function"):
        a = Activity(**res[("activity", c)]["activity"])
        out.append(f"| {c} | {a.vectors} | {a.rises_logic} / {a.rises_sim} | {a.p01:.4f} | {P01:.4f} | "
                   f"{a.c_load * 1e15:.2f} | {a.power * 1e6:.3f} | {a.predicted * 1e6:.3f} | "
                   f"{a.power / a.predicted:.3f} |")
    return out


def short_rows(res: dict) -> list[str]:
    out = []
    for n in INVERTERS:
        for c in spec.used("function"):
            es = [Edge(**e) for e in res[("short", n, c)]["edges"]]
            norm, share = near_one(es)
            pts = ", ".join(f"{e.r:.2f}: {e.e_cycle / es[0].e_cycle:.3f} / {100 * e.e_direct / e.e_cycle:.1f} %"
                            for e in es)
            out.append(f"| jlc_{n} | {c} | {FANOUT * pin_cap(n, c) * 1e15:.2f} | {es[0].e_cycle * 1e15:.2f} | "
                       f"{norm:.3f} | {100 * share:.1f} | {'holds' if share <= RULE else '**does not hold**'} | "
                       f"{pts} |")
    return out


def render(res: dict, command: str, commit: str) -> str:
    every = [[Edge(**e) for e in res[("short", n, c)]["edges"]] for n in INVERTERS for c in spec.used("function")]
    low = [(e.e_direct / e.e_cycle * 100, abs(e.e_cycle / es[0].e_cycle - 1) * 100) for es in every for e in es
           if e.r <= 2]
    lo2, hi2, dev2 = min(s for s, _ in low), max(s for s, _ in low), max(d for _, d in low)
    typ_corner = spec.used("function")[0]
    typ = res[("nand4", typ_corner)]
    stack = sorted(m.w for m in cells.get(NAND4).mos() if m.d not in ("VDD",) and m.s not in ("VDD",))
    top = max(e.e_cycle / es[0].e_cycle for es in every for e in es)
    lines = [
        f"# The textbook chapter's analyses on our extracted cells (generated by `{command}`)", "",
        f"Made by `{command}` at commit {commit} (source: `src/jlc/char/chapter.py`), after the textbook chapter "
        "\"Designing Combinational Logic Gates in CMOS\".", "",
        "## Output capacitance of a four-input NAND", "",
        "Example 4.5, Table 4.1: the output node's capacitance of a four-input NAND driving one minimum-size "
        "inverter, term by term; ours from the extraction of jlc_nand4_1 driving our extracted jlc_inv_1. "
        "Unit capacitances of the kit's devices from ngspice AC analyses of one device, off, the drain at "
        f"{' and '.join(f'{f * 100:g} %' for f in HELD_AT)} of VDD (the mean, as the chapter's K_eq "
        "averages a junction over the swing): the gate-drain overlap per width, the drain junction per "
        "area and per perimeter. Overlaps: every device with a drain or source on Y, the switching input's "
        "(A, nearest Y) doubled for the Miller effect, as the chapter does; junctions: the ad, pd (as, ps) "
        "Magic extracted on Y; wiring: the extracted capacitors on Y (a term the chapter's estimate from inspection has "
        "not); fan-out: the inverter's input capacitance by the same AC, and its own gate-drain overlaps once "
        "more (its output swings the other way). The check: the sum against the output capacitance the "
        "supply sees, the charge from VDD while A falls in 1 ps (B, C, D high) over VDD, within "
        f"{SUM_TOL * 100:g} %.", "",
        *nand4_lines(res), "",
        "Table 4.2's figures for ours: tpHL and tpLH with D (nearest VSS, the chapter's worst case In_4) "
        "switching, a 50 ps input edge, the others high; V_M with the four inputs tied. What differs: the "
        f"chapter's gate is drawn in a 5 V process: its C_L is {CHAPTER_41['C_L'] / typ['terms']['C_L']:.1f}x "
        f"ours at {typ_corner}, its tpHL {CHAPTER_42['tpHL (ns)'] / typ['gate']['tpHL (ns)']:.1f}x. Our "
        f"stack is sized progressively ({stack[0]:g} to {stack[-1]:g} um from Y to VSS, the schematic's); "
        f"our PMOS overlaps ({typ['terms'][PMOS_OVERLAP] * 1e15:.2f} fF) "
        f"{'outweigh' if typ['terms'][PMOS_OVERLAP] > typ['terms']['C_dbp'] else 'do not outweigh'} the PMOS "
        f"junctions ({typ['terms']['C_dbp'] * 1e15:.2f} fF), the diffusion on Y shared between neighbouring "
        "fingers as in the chapter's layout; the wiring the chapter leaves out is "
        f"{typ['terms']['wiring'] / typ['terms']['C_L'] * 100:.0f} % of ours. The guard rings and taps sit "
        "outside the devices' diffusion: no term of Y is theirs.", "",
        "## NOR2 switching activity", "",
        f"Section 4.4.1, Table 4.5: with inputs uniformly distributed, P(0->1) = 3/4 x 1/4 = 3/16. {VECTORS} "
        f"input pairs from Python's random.Random({SEED}) (each bit 1 with probability {BIAS:g}), one every "
        f"{1e9 / RATE:g} ns, {EDGE * 1e12:g} ps edges from ideal sources, into our extracted jlc_nor2_1 whose "
        "output drives one input of our extracted jlc_inv_1 (the inverter on a supply of its own, so the "
        "measured power is the NOR2's). The output's 0 -> 1 transitions are counted from the logic function "
        "and from the simulated output (rising crossings of VDD / 2); P(0->1) = their count over the "
        f"{VECTORS - 1} input changes. C_L: the output node's capacitance from an ngspice AC analysis of the "
        f"same circuit (both inputs low, as while the output rises; the output held at "
        f"{' and '.join(f'{f * 100:g} %' for f in HELD_AT)} of VDD, the mean: at 50 % the load inverter's gain "
        "would multiply its gate-drain capacitance). The model: P = C_L V^2 f P(0->1), f the vector rate; "
        "the simulated power is the supply's mean over the run.", "",
        "| corner | vectors | 0->1 logic / simulated | P(0->1) | chapter | C_L (fF) | simulated power (uW) | "
        "C_L V^2 f P(0->1) (uW) | simulated / model |", "|---|---|---|---|---|---|---|---|---|",
        *activity_rows(res), "",
        "The simulated power is above the model's: the model counts the output node's charge alone, while "
        "the supply also charges the node inside the series PMOS stack (when one input falls while the "
        "other is high), carries the short-circuit current of every output edge, and restores the charge "
        "the inputs' edges push through the gate-drain capacitances, on edges that do not move the output "
        "too.", "",
        "## Short-circuit energy against the slew ratio", "",
        f"Section 4.4.3, Fig. 4.52: short-circuit energy against r = t_in / t_out. Our extracted jlc_inv_1 "
        f"and jlc_inv_4, each driving a capacitor of {FANOUT} x its own input capacitance (the committed "
        "Liberty's), a linear input ramp (10-90 % time t_in: "
        f"{', '.join(f'{t * 1e12:g}' for t in T_IN)} ps), rising then falling. The direct-path charge is the "
        "supply's charge that does not reach the load: all charge from VDD while the output falls, the "
        "charge into VSS while it rises. Energy per cycle: VDD x the charge from VDD over both edges, "
        f"normalised to the cycle with the {T_STEP * 1e12:g} ps input (the chapter's zero-input-rise-time "
        "case). t_out: the output's 10-90 % time, the mean of both edges. At r = 1 (linear in log r "
        "between the two points around it): the normalised energy and the direct-path share; the "
        f"chapter's rule (keep r near 1, short-circuit dissipation below 10-20 %) holds where the share is "
        f"below {RULE * 100:g} %.", "",
        "| cell | corner | load (fF) | energy per cycle, step input (fJ) | normalised energy at r = 1 | "
        "direct-path share at r = 1 (%) | the chapter's rule | r: normalised energy / direct-path share |",
        "|---|---|---|---|---|---|---|---|", *short_rows(res), "",
        f"![normalised energy per cycle against r](chapter_short_circuit.svg)", "",
        f"At 1.2 V the two devices conduct together only while the input is between about VTn and "
        f"VDD - |VTp|, a narrow window: up to r = 2 the direct-path share stays between {lo2:.1f} and "
        f"{hi2:.1f} % and the energy per cycle within {dev2:.1f} % of the step input's; beyond r = 3 the energy "
        f"rises (up to {top:.3f}x at the largest r), as the chapter's curve does beyond r = 2 ... 3. The "
        "share at the step input is the charge the input's edge couples through the gate-drain "
        "capacitance, which the supply then returns; the charges are signed (a supply current that flows "
        "back counts against it), so the share need not grow steadily with r.", ""]
    return "\n".join(lines)


def plot(res: dict) -> str:
    """An SVG: energy per cycle over the step input's against r (log), each inverter and corner."""
    curves = {(n, c): [Edge(**e) for e in res[("short", n, c)]["edges"]] for n in INVERTERS
              for c in spec.used("function")}
    pts = {k: [(e.r, e.e_cycle / es[0].e_cycle) for e in es[1:]] for k, es in curves.items()}
    xs = [math.log10(r) for v in pts.values() for r, _ in v]
    ys = [y for v in pts.values() for _, y in v]
    x_lo, x_hi, y_lo, y_hi = min(xs), max(xs), min(ys + [1.0]), max(ys + [1.0])
    y_hi += (y_hi - y_lo) * 0.1 or 0.01
    w, h, x0, y0, x1, y1 = 520, 300, 60, 20, 380, 260
    X = lambda r: x0 + (x1 - x0) * (math.log10(r) - x_lo) / (x_hi - x_lo)
    Y = lambda v: y1 - (y1 - y0) * (v - y_lo) / (y_hi - y_lo)
    colors = ("#1b6ca8", "#c0392b", "#27ae60", "#8e44ad")
    svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif" font-size="11">',
           f'<rect width="{w}" height="{h}" fill="white"/>',
           f'<line x1="{x0}" y1="{y1}" x2="{x1}" y2="{y1}" stroke="black"/>',
           f'<line x1="{x0}" y1="{y0}" x2="{x0}" y2="{y1}" stroke="black"/>',
           f'<text x="{(x0 + x1) / 2}" y="{h - 8}" text-anchor="middle">r = t_in / t_out (log)</text>',
           f'<text x="12" y="{(y0 + y1) / 2}" transform="rotate(-90 12 {(y0 + y1) / 2})" text-anchor="middle">'
           'energy / step input</text>']
    for k in range(5):
        v = y_lo + (y_hi - y_lo) * k / 4
        svg.append(f'<text x="{x0 - 4}" y="{Y(v) + 4}" text-anchor="end">{v:.4f}</text>')
    for r in (0.1, 1.0, 10.0):
        if x_lo <= math.log10(r) <= x_hi:
            svg += [f'<line x1="{X(r):.1f}" y1="{y0}" x2="{X(r):.1f}" y2="{y1}" stroke="#ccc"/>',
                    f'<text x="{X(r):.1f}" y="{y1 + 14}" text-anchor="middle">{r:g}</text>']
    for i, (key, p) in enumerate(pts.items()):
        col = colors[i % len(colors)]
        svg.append(f'<polyline points="{" ".join(f"{X(r):.1f},{Y(v):.1f}" for r, v in p)}" fill="none" stroke="{col}"/>')
        svg += [f'<line x1="{x1 + 12}" y1="{y0 + 16 * i}" x2="{x1 + 32}" y2="{y0 + 16 * i}" stroke="{col}"/>',
                f'<text x="{x1 + 36}" y="{y0 + 16 * i + 4}">jlc_{key[0]} {key[1].split("_")[0]}</text>']
    return "\n".join(svg + ["</svg>"]) + "\n"


# ---- Example 4.5: the four-input NAND's output capacitance --------------------------------

NAND4 = "nand4_1"
FANOUT_CELL = "inv_1"         # the chapter's single minimum-size inverter on the output
# The chapter's own figures (Example 4.5: Table 4.1, high-to-low column, and Table 4.2), quoted
# for the comparison
PMOS_OVERLAP = "C_gdp (PMOS overlaps, Miller on the switching one)"
CHAPTER_41 = {"C_gd+sn (NMOS overlaps, Miller on the switching one)": 6.2, PMOS_OVERLAP: 11.63, "C_dbn": 6.36,
              "C_dbp": 13.07, "wiring": None, "C_fanout": 15.2,
              "C_L": 52.46}
CHAPTER_42 = {"tpHL (ns)": 0.89, "tpLH (ns)": 0.33, "V_M (V)": 2.63, "VDD (V)": 5.0}


def devices(netlist: Path) -> tuple[list, list[tuple[str, str, float]]]:
    """Every MOS finger of an extraction, its geometry as Magic extracted it (flatnet.parse,
    fingers not merged), and its capacitors (net, net, F)."""
    from . import flatnet
    _, _, devs, caps = flatnet.parse(netlist.read_text(), str(netlist), merge=False)
    return devs, [(a, b, c) for _, a, b, c in caps]


def unit_caps(model: str, corner: str, work: Path) -> dict[str, float]:
    """Per-unit capacitances of one kit device, off, from ngspice AC (the mean over the drain
    at HELD_AT x VDD): gate-drain overlap per metre of width (F/m), drain junction per
    area (F/m2) and per perimeter (F/m), from two devices of different drain geometry."""
    head, vdd = header(None, corner)
    off = 0.0 if "nmos" in model else vdd
    bulk = 0.0 if "nmos" in model else vdd
    out = {}
    for frac in HELD_AT:
        lines = [head, f"VG g 0 {off}", f"VS s 0 {bulk}", f"VB b 0 {bulk}", f"VD d 0 DC {frac * vdd:.4f} AC 1",
                 f"X1 d g s b {model} w=1u l=0.13u ad=1p pd=4u as=1p ps=4u",
                 f"VD2 d2 0 DC {frac * vdd:.4f} AC 1", "VG2 g2 0 {0}".format(off), "VB2 b2 0 {0}".format(bulk),
                 f"X2 d2 g2 s b2 {model} w=1u l=0.13u ad=2p pd=4u as=1p ps=4u",
                 "VD3 d3 0 DC {0:.4f} AC 1".format(frac * vdd), "VG3 g3 0 {0}".format(off), "VB3 b3 0 {0}".format(bulk),
                 f"X3 d3 g3 s b3 {model} w=1u l=0.13u ad=1p pd=8u as=1p ps=4u",
                 ".control", f"ac lin 1 {AC_HZ:.4e} {AC_HZ:.4e}"]
        for k, (vg, vb) in enumerate((("vg", "vb"), ("vg2", "vb2"), ("vg3", "vb3"))):
            lines += [f"let cg{k} = imag(i({vg})) / (2 * pi * {AC_HZ:.4e})",
                      f"let cb{k} = imag(i({vb})) / (2 * pi * {AC_HZ:.4e})", f"echo JLC_UNIT {k} $&cg{k} $&cb{k}"]
        tag = f"unit_{model}_{corner}_{frac:g}"
        text = ngspice.simulate_text(model, "\n".join(lines + [".endc", ".end"]) + "\n", work, tag)
        got = {int(f[1]): (abs(float(f[2])), abs(float(f[3]))) for f in (l.split() for l in text.splitlines())
               if f[:1] == ["JLC_UNIT"] and len(f) == 4}
        if set(got) != {0, 1, 2}:
            raise JlcError(model, f"{work}/{tag}.log: {len(got)} of 3 JLC_UNIT lines")
        per_area = (got[1][1] - got[0][1]) / 1e-12          # one more um2 of drain
        per_perim = (got[2][1] - got[0][1]) / 4e-6          # four more um of drain perimeter
        for k, v in (("overlap", got[0][0] / 1e-6), ("area", per_area), ("perimeter", per_perim)):
            out[k] = out.get(k, 0.0) + v / len(HELD_AT)
    return out


def breakdown(corner: str, work: Path) -> dict[str, float]:
    """The output node's capacitance of jlc_nand4_1 in the chapter's Table 4.1 terms (F), from
    our extraction: the overlap of every device on Y (gate-drain, and gate-source where Y is a
    source), doubled for the switching input's devices (A, nearest Y: the Miller effect); the
    drain junctions of the NMOS and PMOS on Y (their ad, pd); the extracted wiring capacitors
    on Y; the fan-out inverter's input capacitance (input_capacitance) with its own gate-drain
    overlaps counted twice (its output falls while ours rises)."""
    devs, caps = devices(pex_netlist(cells.get(NAND4)))
    units = {m: unit_caps(m, corner, work) for m in ("sg13_lv_nmos", "sg13_lv_pmos")}
    out = {"C_gd+sn (NMOS overlaps, Miller on the switching one)": 0.0,
           "C_gdp (PMOS overlaps, Miller on the switching one)": 0.0, "C_dbn": 0.0, "C_dbp": 0.0}
    for d in devs:
        kind = "n" if "nmos" in d.model else "p"
        u = units[d.model]
        on_y = [(a, p) for node, a, p in ((d.d, d.ad, d.pd), (d.s, d.as_, d.ps)) if node == "Y"]
        for a, p in on_y:
            out[f"C_db{kind}"] += u["area"] * a + u["perimeter"] * p
            miller = 2 if d.g == "A" else 1
            key = "C_gd+sn (NMOS overlaps, Miller on the switching one)" if kind == "n" else \
                "C_gdp (PMOS overlaps, Miller on the switching one)"
            out[key] += miller * u["overlap"] * d.w
    out["wiring"] = sum(c for a, b, c in caps if "Y" in (a, b))
    # the fan-out inverter's input, and its gate-drain overlaps once more: its output swings the
    # other way while ours rises (the Miller effect on the load, which the supply's charge sees)
    fan, _ = devices(pex_netlist(cells.get(FANOUT_CELL)))
    miller = sum(units[d.model]["overlap"] * d.w for d in fan if d.g == "A" and "Y" in (d.d, d.s))
    out["C_fanout"] = input_capacitance(FANOUT_CELL, corner, work) + miller
    out["C_L"] = sum(out.values())
    return out


def input_capacitance(name: str, corner: str, work: Path) -> float:
    """Our cell's input A capacitance (F) as the other terms are measured: A held at each of
    HELD_AT x VDD (held_capacitance), the output free."""
    cell = cells.get(name)
    head, vdd = header(pex_netlist(cell), corner)
    deck = "\n".join([head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
                      f"X1 {' '.join(p.name for p in cell.pins)} {cell.full_name}"])
    return held_capacitance(cell.full_name, deck, "A", vdd, work, f"cin_{name}_{corner}")


def simulated_load(corner: str, work: Path) -> float:
    """The output's capacitance as the supply sees it: the charge from VDD while A falls with
    a 1 ps edge (B, C, D high: only A's PMOS pulls up), over VDD; the output drives one
    jlc_inv_1 (on a supply of its own)."""
    nand, inv = cells.get(NAND4), cells.get(FANOUT_CELL)
    head, vdd = header(pex_netlist(nand), corner)
    head += f".include {pex_netlist(inv).resolve()}\n"
    pins = lambda c, nets: " ".join(nets.get(p.name, p.name) for p in c.pins)
    deck = "\n".join([head, f"VDD VDD 0 {vdd}", f"VDDL VDDL 0 {vdd}", "VSS VSS 0 0",
                      f"VA A 0 PWL(0 {vdd} 1n {vdd} 1.001n 0)", f"VB B 0 {vdd}", f"VC C 0 {vdd}", f"VD D 0 {vdd}",
                      f"XN {pins(nand, {})} {nand.full_name}", f"XL {pins(inv, {'A': 'Y', 'Y': 'Z', 'VDD': 'VDDL'})} "
                      f"{inv.full_name}", ".tran 0.1p 4n", ".meas tran q integ i(VDD) from=0.9n to=4n", ".end"])
    m = ngspice.simulate(nand.full_name, deck + "\n", work, f"load_{corner}")
    if "q" not in m:
        raise JlcError(nand.full_name, f"{work}/load_{corner}.log: no charge measured")
    return abs(m["q"]) / vdd


def gate_parameters(corner: str, work: Path) -> dict[str, float]:
    """The chapter's Table 4.2 figures for jlc_nand4_1 driving one jlc_inv_1: tpHL and tpLH with
    D (the input nearest VSS, the chapter's worst case In_4) switching, the others high, a
    50 ps input edge; V_M with all four inputs tied (the input where the output crosses it)."""
    nand, inv = cells.get(NAND4), cells.get(FANOUT_CELL)
    head, vdd = header(pex_netlist(nand), corner)
    head += f".include {pex_netlist(inv).resolve()}\n"
    pins = lambda c, nets: " ".join(nets.get(p.name, p.name) for p in c.pins)
    mid = vdd / 2
    tran = "\n".join([head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VA A 0 {vdd}", f"VB B 0 {vdd}", f"VC C 0 {vdd}",
                      f"VD D 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)", f"XN {pins(nand, {})} {nand.full_name}",
                      f"XL {pins(inv, {'A': 'Y', 'Y': 'Z'})} {inv.full_name}", ".tran 0.5p 5n",
                      f".meas tran tphl trig v(D) val={mid} rise=1 targ v(Y) val={mid} fall=1",
                      f".meas tran tplh trig v(D) val={mid} fall=1 targ v(Y) val={mid} rise=1", ".end"])
    m = ngspice.simulate(nand.full_name, tran + "\n", work, f"tp_{corner}")
    dc = "\n".join([head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", "VIN IN 0 0",
                    f"XN {pins(nand, {'A': 'IN', 'B': 'IN', 'C': 'IN', 'D': 'IN'})} {nand.full_name}",
                    f"XL {pins(inv, {'A': 'Y', 'Y': 'Z'})} {inv.full_name}", f".dc VIN 0 {vdd} 0.001",
                    f".meas dc vm when v(Y)=v(IN)", ".end"])
    m2 = ngspice.simulate(nand.full_name, dc + "\n", work, f"vm_{corner}")
    miss = [k for k, d in (("tphl", m), ("tplh", m), ("vm", m2)) if k not in d]
    if miss:
        raise JlcError(nand.full_name, f"{work}: no {', '.join(miss)} measured")
    return {"tpHL (ns)": m["tphl"] * 1e9, "tpLH (ns)": m["tplh"] * 1e9, "V_M (V)": m2["vm"], "VDD (V)": vdd}
