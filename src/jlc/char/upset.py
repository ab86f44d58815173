"""Critical charge: the least charge a particle strike must deposit on a node to upset it, by
bisection, on our extracted cells beside the kit's nearest cells (schematics).

The strike: a double-exponential current (ngspice's EXP source) from T_STRIKE, rising with
TAU_RISE and falling with TAU_FALL; amplitude i0 = Q / (TAU_FALL - TAU_RISE) deposits the
charge Q.  Drawn out of a node that is high (a strike on an n-diffusion, which collects
electrons: "pulled down") or into a node that is low (a p-diffusion: "pushed up").

Logic cells: every output and every inner node (a node inside the cell that drives a gate:
the clock buffer's first stage, the xor and mux inner nodes; not the nodes inside a series
stack), in every input state, with the inputs held by ideal sources.  Each output drives
one input of jlc_inv_1 (extracted), ours and the kit's alike: the same load.  A node is
upset when it crosses 50 % VDD.  For each output also the glitch a charge of Q_GLITCH makes
at that inverter's input: the time the node spends past 50 % VDD.

Storage cells (the kit's sg13g2_dlhq_1, our jlc_cml_latch and jlc_cml_dff): in hold, each
stored state set by a .nodeset, a strike on one node of the storage pair; upset when the
pair ends the run (T_HOLD_END) the other way round.  CML nodes carry only n-diffusion
(NMOS drains) and poly resistors: they can only be pulled down, and only the high one can
flip the pair.

Bisection: Q from 0 to Q_MAX, STEPS halvings (a fixed count): the figure is the upper end of
the last bracket, Q_MAX / 2^STEPS above the lower; a node that Q_MAX does not upset reads
"none up to Q_MAX" (never a number).  One ngspice process per cell, side and corner (per
stored state for a storage cell) runs every case in its .control loop (`alter` of the
source's EXP vector between runs).
"""
import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, cells, paths, spec
from ..flow import ngspice
from . import flatnet
from .function import header, pex_netlist

TAU_RISE, TAU_FALL = 5e-12, 50e-12
T_STRIKE = 20e-12
T_RUN = 600e-12               # s: a logic node has recovered by then (checked: the glitch ends)
T_HOLD_END = 2e-9             # s: a storage pair has settled, flipped or not
STEP = 0.5e-12                # s: the transient's largest step (a tenth of TAU_RISE)
Q_MAX = 2000e-15
STEPS = 15                    # Q_MAX / 2^15 = 0.061 fC
Q_GLITCH = 100e-15
LOAD = "inv_1"                # the next cell: one input of our extracted jlc_inv_1
KIT_LATCH = "sg13g2_dlhq_1"   # the kit's latch: its storage pair in hold
KIT_STORAGE = ("qint", "qint_b")
PULL_DOWN, PUSH_UP = 1, -1
STRIKE = {PULL_DOWN: "pulled down", PUSH_UP: "pushed up"}


# ---- a cell's devices and nodes ---------------------------------------------------------

@dataclass(frozen=True)
class Dev:
    d: str
    g: str
    s: str
    model: str
    w: float


def our_devices(cell) -> tuple[list[str], list[Dev]]:
    """(ports, devices) of our extracted cell (every finger as Magic extracted it)."""
    net = pex_netlist(cell)
    if not net.is_file():
        raise JlcError(cell.full_name, f"no extracted netlist {net} (run `jlc draw`)")
    _, ports, devs, _ = flatnet.parse(net.read_text(), str(net), merge=False)
    return ports, [Dev(f.d, f.g, f.s, f.model, f.w) for f in devs]


def kit_devices(kit_cell: str) -> tuple[list[str], list[Dev]]:
    ports, body = flatnet.kit_lines(kit_cell)
    out = []
    for l in body:
        m = flatnet.KIT_DEVICE.match(l)
        if not m:
            raise JlcError(kit_cell, f"kit schematic line is not a MOS device: {l}")
        _, d, g, s, _, model, rest = m.groups()
        w = re.search(r"\bw=([\d.]+)([nu])", rest)
        out.append(Dev(d, g, s, model, float(w.group(1)) * (1e-9 if w.group(2) == "n" else 1e-6)))
    return ports, out


def schematic_devices(cell) -> list[Dev]:
    """Our schematic's MOS devices (written as source: the names a reader knows)."""
    out = []
    for line in cell.schematic.read_text().splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "Xx" and f[5].startswith("sg13_lv_"):
            w = re.search(r"\bw=([\d.]+)u", line.lower())
            out.append(Dev(f[1], f[2], f[3], f[5], float(w.group(1)) * 1e-6))
    return out


def inner_nodes(ports: list[str], devs: list[Dev]) -> list[str]:
    """Nodes inside the cell that drive a gate (a stage's output), sorted."""
    gates = {d.g for d in devs}
    channel = {n for d in devs for n in (d.d, d.s)}
    return sorted((gates & channel) - set(ports))


def signature(node: str, ports: list[str], devs: list[Dev]) -> tuple:
    """What a node is, in terms that do not depend on its name: the devices whose channel
    it is on (their type and gate, a port's name or '*'), and the devices it gates (their
    type and the ports on their channel)."""
    on = frozenset((d.model, d.g if d.g in ports else "*") for d in devs if node in (d.d, d.s))
    gated = frozenset((d.model, frozenset({d.d, d.s} & set(ports))) for d in devs if d.g == node)
    return on, gated


def named_inner(cell) -> dict[str, str]:
    """Our schematic's inner nodes by their signature: {signature: schematic name}; two
    nodes with one signature is an error (they could not be told apart)."""
    ports = [p.name for p in cell.pins]
    devs = schematic_devices(cell)
    out = {}
    for n in inner_nodes(ports, devs):
        sig = signature(n, ports, devs)
        if sig in out:
            raise JlcError(cell.full_name, f"inner nodes {out[sig]} and {n} look alike: no name for either")
        out[sig] = n
    return out


@dataclass(frozen=True)
class Circuit:
    """A logic cell as the bench runs it: ours extracted or the kit's schematic."""
    cell: str                 # our short name (the kit's counterpart of it, for side "kit")
    side: str                 # ours | kit
    name: str                 # the subcircuit's name
    inputs: tuple
    outputs: tuple            # our output names (the kit's outputs renamed to ours, in order)
    port_map: tuple           # ((subcircuit port, deck net), ...)
    nodes: tuple              # ((subcircuit node, shown name), ...): outputs, then inner nodes
    restoring: tuple          # ((shown name, pmos W, nmos W) ...): the devices on each node


def circuit(name: str, side: str) -> Circuit:
    c = cells.get(name)
    if side == "ours":
        ports, devs = our_devices(c)
        sub = c.full_name
        outs = {o: o for o in c.outputs}
    else:
        ports, devs = kit_devices(c.kit_cell)
        sub = c.kit_cell
        kit_outs = [p for p in ports if p not in c.inputs and p not in ("VDD", "VSS")]
        if len(kit_outs) != len(c.outputs) or any(i not in ports for i in c.inputs):
            raise JlcError(sub, f"ports {ports}: not {c.inputs} in, {len(c.outputs)} out, as {c.full_name}")
        outs = dict(zip(kit_outs, c.outputs))
    names = named_inner(c)
    nodes = [(p, o) for p, o in outs.items()]
    for n in inner_nodes(ports, devs):
        shown = names.get(signature(n, ports, devs))
        nodes.append((n, shown if shown else f"{n} (no counterpart in {c.full_name})"))
    port_map = [(p, outs.get(p, p)) for p in ports]
    rest = []
    for n, shown in nodes:
        w = lambda kind: sum(d.w for d in devs if n in (d.d, d.s) and kind in d.model)
        rest.append((shown, w("pmos"), w("nmos")))
    return Circuit(name, side, sub, tuple(c.inputs), tuple(c.outputs), tuple(port_map), tuple(nodes), tuple(rest))


def states(inputs: tuple) -> list[dict]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_text(state: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in state.items()) or "-"


# ---- the logic deck --------------------------------------------------------------------

def net_of(circ: Circuit, node: str) -> str:
    ports = dict(circ.port_map)
    return ports.get(node, f"D_{node}")


def logic_deck(circ: Circuit, corner: str, control: list[str]) -> str:
    head, vdd = header(None, corner)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    lines += [f"VIN_{i} {i} 0 DC 0" for i in circ.inputs]
    nets = dict(circ.port_map)
    if circ.side == "ours":
        lines += flatnet.instance(pex_netlist(cells.get(circ.cell)), nets, "D", merge=False)
    else:
        lines += flatnet.kit_instance(circ.name, nets, "D")
    load = cells.get(LOAD)
    for o in circ.outputs:
        lines += flatnet.instance(pex_netlist(load), {"A": o, "Y": f"LY_{o}", "VDD": "VDD", "VSS": "VSS"},
                                  f"L{o}", merge=False)
    for k, (n, _) in enumerate(circ.nodes):
        lines.append(f"IQ{k} {net_of(circ, n)} 0 EXP(0 0 {T_STRIKE:.4e} {TAU_RISE:.4e} {T_STRIKE:.4e} "
                     f"{TAU_FALL:.4e})")
    return "\n".join(lines + [".control", "set noaskquit", *control, ".endc", ".end"]) + "\n"


def set_state(circ: Circuit, state: dict, vdd: float) -> list[str]:
    return [f"alter vin_{i} dc = {vdd * v}" for i, v in state.items()]


def levels(circ: Circuit, corner: str, work: Path) -> dict:
    """{(state index, node index): the node's DC voltage}."""
    vdd = spec.corner(corner).vdd
    ctl = []
    for s, st in enumerate(states(circ.inputs)):
        ctl += set_state(circ, st, vdd) + ["op"]
        for k, (n, _) in enumerate(circ.nodes):
            ctl += [f"let lv = v({net_of(circ, n)})", f"echo JLC_OP {s} {k} $&lv"]
    tag = f"{circ.side}_{circ.name}_{corner}_op"
    out = ngspice.simulate_text(circ.name, logic_deck(circ, corner, ctl), work, tag)
    got = read_lines(out, "JLC_OP", 3, work / f"{tag}.log")
    want = {(s, k) for s in range(len(states(circ.inputs))) for k in range(len(circ.nodes))}
    res = {(int(a), int(b)): v for a, b, v in got}
    if set(res) != want:
        raise JlcError(circ.name, f"{work / tag}.log: operating points for {len(res)} of {len(want)} nodes")
    return res


def read_lines(out: str, key: str, width: int, log: Path) -> list[tuple]:
    """The `key` lines of an ngspice output: `width` fields after the key, the last a
    number; anything else on such a line is an error naming the log and the line."""
    got = []
    for n, line in enumerate(out.splitlines(), 1):
        f = line.split()
        if f[:1] != [key]:
            continue
        try:
            if len(f) != width + 1:
                raise ValueError
            got.append((*f[1:-1], float(f[-1])))
        except ValueError:
            raise JlcError(None, f"{log}:{n}: {key} line does not parse: {line.strip()!r}") from None
    return got


def strike(k: int, amp: str, t0: float = T_STRIKE) -> str:
    """The alter line that gives source IQ<k> the amplitude `amp` (a number or $&variable),
    from t0."""
    return f"alter @iq{k}[exp] = [ 0 {amp} {t0:.4e} {TAU_RISE:.4e} {t0:.4e} {TAU_FALL:.4e} ]"


def bisection(case: int, k: int, net: str, polarity: int, vdd: float, t_end: float,
              upset: list[str], glitch: bool, t0: float = T_STRIKE, high: bool = True) -> list[str]:
    """The .control lines of one case: the bracket's top (Q_MAX), STEPS halvings, the glitch
    at Q_GLITCH (logic outputs; `high`: the node's level before the strike), then the source
    back to zero.  `upset`: lines that set `up` to 1 where the last run upset the node, else 0."""
    span = TAU_FALL - TAU_RISE
    run = [f"tran {STEP:.4e} {t_end:.4e}"]
    # the bracket and the count live in `set` variables: a `let` vector belongs to the plot
    # current when it is made, and every `tran` makes a new one
    out = [strike(k, f"{polarity * Q_MAX / span:.6e}", t0), *run, *upset, f"echo JLC_BRACKET {case} $&up",
           "set lo = 0", f"set hi = {Q_MAX:.6e}", "set j = 0", f"while $j < {STEPS}",
           "let q = ($lo + $hi) / 2", 'set qv = "$&q"', f"let amp = $qv / {span:.6e} * {polarity}",
           strike(k, "$&amp", t0), *run, *upset,
           "if up > 0.5", 'set hi = "$qv"', "else", 'set lo = "$qv"', "end",
           "let jn = $j + 1", 'set j = "$&jn"', "end",
           f"echo JLC_QCRIT {case} $hi"]
    if glitch:
        mid = vdd / 2
        first, back = ("fall", "rise") if high else ("rise", "fall")
        out += [strike(k, f"{polarity * Q_GLITCH / span:.6e}", t0), *run, *upset, "let w = 0", "if up > 0.5",
                f"meas tran ta when v({net})={mid} {first}=1", f"meas tran tb when v({net})={mid} {back}=1",
                "let w = tb - ta", "end", f"echo JLC_GLITCH {case} $&w"]
    return out + [strike(k, "0", t0)]


def crossed(net: str, high: bool, vdd: float) -> list[str]:
    """.control lines that set `up` where the node, high (or low) before the strike, crossed
    50 % VDD in the run."""
    ext = "min" if high else "max"
    cmp = "<" if high else ">"
    return [f"meas tran ext {ext} v({net})", "let up = 0", f"if ext {cmp} {vdd / 2}", "let up = 1", "end"]


@dataclass
class Result:
    cell: str                 # as shown: jlc_inv_1, sg13g2_inv_1
    node: str                 # as shown (our schematic's name)
    state: str
    polarity: int
    corner: str
    qcrit: float | None       # C; None: Q_MAX does not upset it
    glitch: float | None      # s, at Q_GLITCH (logic outputs)
    of: str = ""              # the cell of ours the run stands beside (its short name)


def logic(name: str, side: str, corner: str, work: Path, polarity_of=None) -> list[Result]:
    """Every case of a logic cell (ours or its kit counterpart) at `corner`.  polarity_of:
    a test's override of the strike's direction (node level -> polarity)."""
    circ = circuit(name, side)
    vdd = spec.corner(corner).vdd
    lv = levels(circ, corner, work)
    pick = polarity_of or (lambda v: PULL_DOWN if v > vdd / 2 else PUSH_UP)
    ctl, cases = [], []
    for s, st in enumerate(states(circ.inputs)):
        ctl += set_state(circ, st, vdd)
        for k, (n, shown) in enumerate(circ.nodes):
            v = lv[(s, k)]
            if 0.1 * vdd < v < 0.9 * vdd:
                raise JlcError(circ.name, f"node {shown} at {v:.3f} V in {state_text(st)}: not a logic level")
            pol, net, high = pick(v), net_of(circ, n), v > vdd / 2
            ctl += bisection(len(cases), k, net, pol, vdd, T_RUN, crossed(net, high, vdd), shown in circ.outputs,
                             high=high)
            cases.append((st, shown, pol, shown in circ.outputs))
    tag = f"{circ.side}_{circ.name}_{corner}_qcrit"
    out = ngspice.simulate_text(circ.name, logic_deck(circ, corner, ctl), work, tag)
    res = results(out, cases, circ.name, corner, work / f"{tag}.log")
    for r in res:
        r.of = name
    return res


def results(out: str, cases: list, cell: str, corner: str, log: Path) -> list[Result]:
    """The cases' figures from the JLC_ lines: each case its bracket, its Qcrit and (where
    asked) its glitch, once; anything missing or doubled is an error naming the log."""
    got = {}
    for key in ("JLC_BRACKET", "JLC_QCRIT", "JLC_GLITCH"):
        for c, v in read_lines(out, key, 2, log):
            if not c.isdigit() or int(c) >= len(cases) or (key, int(c)) in got:
                raise JlcError(cell, f"{log}: {key} for case {c} is not one of {len(cases)} or comes twice")
            got[(key, int(c))] = v
    res = []
    for i, (st, node, pol, glitch) in enumerate(cases):
        need = ["JLC_BRACKET", "JLC_QCRIT"] + (["JLC_GLITCH"] if glitch else [])
        miss = [k for k in need if (k, i) not in got]
        if miss:
            raise JlcError(cell, f"{log}: case {i} ({node}, {state_text(st) if isinstance(st, dict) else st}) "
                                 f"has no {', '.join(miss)} line")
        up = got[("JLC_BRACKET", i)] > 0.5
        res.append(Result(cell, node, state_text(st) if isinstance(st, dict) else st, pol, corner,
                          got[("JLC_QCRIT", i)] if up else None, got.get(("JLC_GLITCH", i)) if glitch else None))
    return res


# ---- storage cells, in hold --------------------------------------------------------------

T_EDGE = 20e-12               # s: the clock's and data's edges in the write sequence
T_PHASE = 1e-9                # s: each phase of the write sequence
T_SETTLE_HOLD = 300e-12       # s: from the last edge to the strike
T_AFTER = 1.5e-9              # s: from the strike to the verdict


@dataclass(frozen=True)
class Hold:
    """One stored state of a storage pair, written by a sequence of input phases, then held:
    the deck's nets of the pair (a, b; a high when `stored` is 1), the phases ({pin: V}
    each, T_PHASE long; the last one holds) and the nodes struck (net, shown name, polarity)."""
    label: str
    a: str
    b: str
    stored: int
    phases: tuple
    struck: tuple

    @property
    def t_strike(self) -> float:
        return (len(self.phases) - 1) * T_PHASE + T_SETTLE_HOLD

    @property
    def t_end(self) -> float:
        return self.t_strike + T_AFTER


def cml_levels(vdd: float) -> tuple[float, float]:
    from ..cml.benches import DRIVE_SWING
    return vdd, vdd - DRIVE_SWING


def rppd_nodes(text: str) -> list[str]:
    """The nodes an extracted CML block loads with a resistor from VDD (each latch's pair)."""
    return [w[2] for w in (l.split() for l in text.splitlines())
            if len(w) > 4 and w[0][0] in "Xx" and w[4] == "rppd" and w[1] == "VDD"]


def master_pair(text: str) -> tuple[str, str]:
    """(M, MN) of the extracted jlc_cml_dff: its loaded nodes besides Q and QN; M is the one
    whose track device is gated by DN (a latch's Q is drained by its DN device)."""
    nodes = [n for n in rppd_nodes(text) if n not in ("Q", "QN")]
    by_dn = {w[1] for w in (l.split() for l in text.splitlines())
             if len(w) > 5 and w[0][0] in "Xx" and w[2] == "DN" and w[5].startswith("sg13_lv_nmos")}
    m = [n for n in nodes if n in by_dn]
    if len(nodes) != 2 or len(m) != 1:
        raise JlcError("jlc_cml_dff", f"master pair not found: loaded nodes {nodes}, drained by DN {sorted(by_dn)}")
    return m[0], next(n for n in nodes if n != m[0])


def holds(name: str, vdd: float) -> list[Hold]:
    """Each stored state of a storage cell, written then held: the kit's latch (GATE high
    with D, then GATE low), jlc_cml_latch (CK high with D, then CK low), jlc_cml_dff (its
    master: CK low with D, then CK high; its slave: CK low with D, CK high, then CK low).
    Once the pair holds, the data input takes the other value (the next datum differs)."""
    out = []
    if name == KIT_LATCH:
        a, b = (f"D_{n}" for n in KIT_STORAGE)
        for s in (1, 0):
            hi, lo = ((a, KIT_STORAGE[0]), (b, KIT_STORAGE[1])) if s else ((b, KIT_STORAGE[1]), (a, KIT_STORAGE[0]))
            phases = ({"GATE": vdd, "D": vdd * s}, {"GATE": 0.0, "D": vdd * (1 - s)})
            out.append(Hold(f"{KIT_STORAGE[0]}={s}, GATE=0", a, b, s, phases,
                            ((*hi, PULL_DOWN), (*lo, PUSH_UP))))
        return out
    top, low = cml_levels(vdd)
    data = lambda v: {"D": top if v else low, "DN": low if v else top}
    clock = lambda v: {"CK": top if v else low, "CKN": low if v else top}
    for s in (1, 0):
        if name == "cml_latch":
            seqs = [("Q", "QN", "CK=0", ({**clock(1), **data(s)}, {**clock(0), **data(1 - s)}))]
        else:
            seqs = [("M", "MN", "CK=1 (the master holds)", ({**clock(0), **data(s)}, {**clock(1), **data(1 - s)})),
                    ("Q", "QN", "CK=0 (the slave holds)",
                     ({**clock(0), **data(s)}, {**clock(1), **data(s)}, {**clock(0), **data(1 - s)}))]
        for a, b, phase, phases in seqs:
            hi = a if s else b
            out.append(Hold(f"{a}={s}, {phase}", a, b, s, phases, ((hi, hi, PULL_DOWN),)))
    return out


def pwl(values: list[float]) -> str:
    """A source stepping through `values`, one per T_PHASE, with T_EDGE edges."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        t = k * T_PHASE
        pts += [(t, values[k - 1]), (t + T_EDGE, values[k])]
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def storage_deck(name: str, corner: str, hold: Hold, control: list[str]) -> str:
    if name == KIT_LATCH:
        head, vdd = header(None, corner)
    else:                       # the CML benches' header: the corner's resistor section too (rppd)
        from ..cml import sim
        head, vdd = sim.header(corner, f"jlc_{name} critical charge")
    lines = [head]
    pins = list(hold.phases[0])
    sources = [f"VIN_{p} {p} 0 {pwl([ph[p] for ph in hold.phases])}" for p in pins]
    if name == KIT_LATCH:
        lines += [f"VDD VDD 0 {vdd}", "VSS VSS 0 0", *sources]
        ports, _ = flatnet.kit_lines(name)
        lines += flatnet.kit_instance(name, {p: p for p in ports}, "D")
        lines += flatnet.instance(pex_netlist(cells.get(LOAD)), {"A": "Q", "Y": "LY_Q", "VDD": "VDD", "VSS": "VSS"},
                                  "LQ", merge=False)
    else:
        from ..cml import benches
        from ..cml.report import extracted
        texts = extracted(draw=False)
        extra = ""
        if name == "cml_dff":       # the master's pair brought out as ports, so a strike can reach it
            m, mn = master_pair(texts["cml_dff"])
            text = re.sub(r"^(\.subckt jlc_cml_dff .*)$", r"\1 M MN", texts["cml_dff"], count=1, flags=re.M)
            texts["cml_dff"] = re.sub(rf"(?<=\s){re.escape(m)}(?=\s)", "M",
                                      re.sub(rf"(?<=\s){re.escape(mn)}(?=\s)", "MN", text))
            extra = " M MN"
        lines += [benches.library(texts), benches.supplies(vdd).strip(), *sources,
                  f"XDUT D DN CK CKN Q QN VBN VDDUT VSS{extra} jlc_{name}", benches.fanout(["Q"], 1).strip()]
    for k, (net, _, _) in enumerate(hold.struck):
        lines.append(f"IQ{k} {net} 0 EXP(0 0 {hold.t_strike:.4e} {TAU_RISE:.4e} {hold.t_strike:.4e} {TAU_FALL:.4e})")
    return "\n".join(lines + [".control", "set noaskquit", *control, ".endc", ".end"]) + "\n"


def flipped(hold: Hold) -> list[str]:
    """.control lines that set `up` where the pair ends the run the other way round."""
    sign = 1 if hold.stored else -1
    return [f"meas tran va find v({hold.a}) at={hold.t_end:.4e}", f"meas tran vb find v({hold.b}) at={hold.t_end:.4e}",
            "let up = 0", f"if (va - vb) * {sign} < 0", "let up = 1", "end"]


def storage(name: str, corner: str, work: Path) -> list[Result]:
    """Every stored state and struck node of a storage cell (KIT_LATCH, cml_latch, cml_dff).
    The run with no strike must hold the state at the strike's time and at the end."""
    vdd = spec.corner(corner).vdd
    shown = name if name == KIT_LATCH else f"jlc_{name}"
    res = []
    for i, hold in enumerate(holds(name, vdd)):
        run = f"tran {STEP:.4e} {hold.t_end:.4e}"
        ctl = [run]
        for j, at in enumerate((hold.t_strike, hold.t_end)):
            ctl += [f"meas tran pa{j} find v({hold.a}) at={at:.4e}", f"meas tran pb{j} find v({hold.b}) at={at:.4e}",
                    f"let d{j} = pa{j} - pb{j}", f"echo JLC_OP 0 {j} $&d{j}"]
        cases = []
        for k, (net, node, pol) in enumerate(hold.struck):
            ctl += bisection(len(cases), k, net, pol, vdd, hold.t_end, flipped(hold), False, hold.t_strike)
            cases.append((hold.label, node, pol, False))
        tag = f"{name}_{corner}_hold{i}"
        out = ngspice.simulate_text(shown, storage_deck(name, corner, hold, ctl), work, tag)
        op = read_lines(out, "JLC_OP", 3, work / f"{tag}.log")
        sign = 1 if hold.stored else -1
        if len(op) != 2 or any(v * sign < 0.1 for _, _, v in op):
            raise JlcError(shown, f"{work / tag}.log: with no strike the pair does not hold {hold.label} "
                                  f"(across it: {', '.join(f'{v:+.3f} V' for _, _, v in op) or 'nothing'})")
        res += results(out, cases, shown, corner, work / f"{tag}.log")
    for r in res:
        r.of = name
    return res


# ---- CML latch pair spacing, from the drawn layout ----------------------------------------

DBU_NODE = 0.005              # um: one unit of a Magic node name's position (a_<x>_<y>#, scale 1000 1 0.5)
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1_text": (8, 25), "via1": (19, 0),
          "m2": (10, 0), "m2_text": (10, 25)}


@dataclass
class Spacing:
    cell: str
    pair: str                 # "Q / QN", "M / MN"
    distance: float           # um: nearest edges of the two nodes' source/drain diffusion
    area_a: float             # um2: the first node's diffusion
    area_b: float


def diffusion_nets(gds: Path, top: str):
    """KLayout's connectivity of the cell's GDS: source/drain diffusion (Activ less GatPoly),
    contacts, Metal1, Via1, Metal2 and their labels; (the LayoutToNetlist, the sd layer)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise JlcError(top, f"{gds}: no cell {top}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    lay = {k: ly.find_layer(*v) for k, v in LAYERS.items()}
    missing = [k for k, v in lay.items() if v is None and k in ("activ", "poly", "cont", "m1")]
    if missing:
        raise JlcError(top, f"{gds}: no {', '.join(missing)} layer")
    mk = lambda k: l2n.make_layer(lay[k], k) if lay[k] is not None else l2n.make_layer(k)
    mt = lambda k: l2n.make_text_layer(lay[k], k) if lay[k] is not None else l2n.make_text_layer(k)
    activ, poly, cont, m1, via1, m2 = (mk(k) for k in ("activ", "poly", "cont", "m1", "via1", "m2"))
    t1, t2 = mt("m1_text"), mt("m2_text")
    sd = activ - poly
    l2n.register(sd, "sd")
    for a, b in ((sd, cont), (cont, m1), (m1, via1), (via1, m2), (m1, t1), (m2, t2)):
        l2n.connect(a)
        l2n.connect(a, b)
    l2n.connect(m2)
    l2n.extract_netlist()
    return l2n, sd


def node_net(l2n, sd, top: str, node: str):
    """The net of a node: by its label, or for a Magic node name a_<x>_<y># by the
    diffusion at that point."""
    import klayout.db as db
    m = re.fullmatch(r"a_(\d+)_(\d+)#", node)
    if m:
        net = l2n.probe_net(sd, db.DPoint(int(m.group(1)) * DBU_NODE + 0.001, int(m.group(2)) * DBU_NODE + 0.001))
    else:
        net = l2n.netlist().circuit_by_name(top).net_by_name(node)
    if net is None:
        raise JlcError(top, f"no net {node} in the layout")
    return net


def pair_spacing(gds: Path, top: str, a: str, b: str, shown: str) -> Spacing:
    l2n, sd = diffusion_nets(gds, top)
    regions = []
    for n in (a, b):
        r = l2n.shapes_of_net(node_net(l2n, sd, top, n), sd, True)
        if r.is_empty():
            raise JlcError(top, f"node {n} has no source/drain diffusion in {gds}")
        regions.append(r)
    dbu = l2n.internal_layout().dbu
    pairs = regions[0].separation_check(regions[1], int(50 / dbu))
    if pairs.is_empty():
        raise JlcError(top, f"{shown}: the two nodes' diffusion is not within 50 um, or it touches")
    dist = min(p.distance() for p in pairs.each()) * dbu
    return Spacing(top, shown, dist, regions[0].area() * dbu * dbu, regions[1].area() * dbu * dbu)


def spacings() -> list[Spacing]:
    """The storage pairs of jlc_cml_latch (Q / QN) and of both latches of jlc_cml_dff."""
    from ..cml.report import extracted
    out = [pair_spacing(paths.gds("jlc_cml_latch"), "jlc_cml_latch", "Q", "QN", "Q / QN")]
    m, mn = master_pair(extracted(draw=False)["cml_dff"])
    out += [pair_spacing(paths.gds("jlc_cml_dff"), "jlc_cml_dff", m, mn, "M / MN (master)"),
            pair_spacing(paths.gds("jlc_cml_dff"), "jlc_cml_dff", "Q", "QN", "Q / QN (slave)")]
    return out


# ---- the jobs and reports/hardening.md ----------------------------------------------------

REPORT = paths.REPORTS / "hardening.md"
FC = 1e15
STORAGE = (KIT_LATCH, "cml_latch", "cml_dff")


def logic_cells() -> list[str]:
    return [n for n in cells.NAMES if cells.get(n).kind == "logic" and cells.get(n).outputs]


def jobs() -> list[tuple]:
    """("logic", cell, side, corner) and ("storage", cell, corner), the longest first."""
    corners = spec.used("hardening")
    out = [("storage", n, c) for n in reversed(STORAGE) for c in corners]
    size = lambda n: -len(cells.get(n).inputs)
    out += [("logic", n, side, c) for n in sorted(logic_cells(), key=size) for side in ("ours", "kit") for c in corners]
    return out


def work_dir(job: tuple) -> Path:
    return paths.BUILD / "hardening" / "_".join(job[1:])


def measure(job: tuple) -> list[dict]:
    res = logic(*job[1:], work_dir(job)) if job[0] == "logic" else storage(*job[1:], work_dir(job))
    return [dict(r.__dict__) for r in res]


def fc(q: float | None) -> str:
    return f"{q * FC:.2f}" if q is not None else f"none up to {Q_MAX * FC:.0f}"


def least(rows: list[Result], node: str | None, polarity: int) -> Result | None:
    """The case of least critical charge among `rows` on `node` (any node: None) struck
    that way; a case that Q_MAX does not upset counts as above every number."""
    pick = [r for r in rows if (node is None or r.node == node) and r.polarity == polarity]
    if not pick:
        return None
    return min(pick, key=lambda r: (r.qcrit is None, r.qcrit or 0.0))


def kit_reference(name: str, node: str, polarity: int, kit: list[Result]) -> tuple[Result | None, str]:
    """The kit's value a node of ours is held to: the same node of the kit's nearest cell
    (an output, or an inner node that matches ours), else the least over the kit cell's
    other nodes (its inner ones where ours is inner) struck the same way."""
    same = least(kit, node, polarity)
    if same is not None:
        return same, "the same node"
    c = cells.get(name)
    inner = node not in c.outputs
    pool = [r for r in kit if (r.node not in c.outputs) == inner] or kit
    return least(pool, None, polarity), ("its weakest inner node" if inner else "its weakest node")


STATE_HEAD = ("cell", "node", "inputs", "strike", "corner", "ours (fC)", "kit cell", "kit (fC)", "ours/kit",
              f"glitch at {Q_GLITCH * FC:.0f} fC ours / kit (ps)")
LEAST_HEAD = ("cell", "node", "strike", "corner", "our least (fC)", "in", "kit cell", "kit least (fC)", "kit node",
              "ours/kit", "restoring W ours / kit (um)", "targets")
HOLD_HEAD = ("cell", "node", "stored, phase", "strike", "corner", "critical charge (fC)")
SPACING_HEAD = ("cell", "pair", "nearest diffusion edges (um)", "diffusion area (um2)")


def ratio(ours: Result | None, kit: Result | None) -> str:
    if ours is None or kit is None or kit.qcrit is None:
        return "-"
    if ours.qcrit is None:
        return "infx"
    return f"{ours.qcrit / kit.qcrit:.3f}x"


def by_cell(res: list[Result]) -> dict:
    """{(the cell of ours a run stands beside, the cell run, corner): its results}."""
    out = {}
    for r in res:
        out.setdefault((r.of, r.cell, r.corner), []).append(r)
    return out


def least_rows(res: list[Result]) -> list[str]:
    """One row per node of ours and strike: its least critical charge over the input states
    beside the kit's (kit_reference), with the verdict."""
    from .. import targets
    cellres = by_cell(res)
    out = []
    for n in logic_cells():
        c = cells.get(n)
        ours_circ, kit_circ = circuit(n, "ours"), circuit(n, "kit")
        w = {("ours", s): (p, nn) for s, p, nn in ours_circ.restoring} | \
            {("kit", s): (p, nn) for s, p, nn in kit_circ.restoring}
        for corner in spec.used("hardening"):
            ours, kit = cellres.get((n, c.full_name, corner), []), cellres.get((n, c.kit_cell, corner), [])
            for node in dict.fromkeys(r.node for r in ours):
                for pol in (PULL_DOWN, PUSH_UP):
                    o = least(ours, node, pol)
                    if o is None:
                        continue
                    k, how = kit_reference(n, node, pol, kit)
                    restore = lambda side, nd: (w.get((side, nd), (0, 0))[0 if pol == PULL_DOWN else 1]) * 1e6
                    r = dict(zip(LEAST_HEAD, (c.full_name, node, STRIKE[pol], corner, fc(o.qcrit), o.state,
                                              c.kit_cell, fc(k.qcrit) if k else "-",
                                              f"{k.node} ({how})" if k else "-", ratio(o, k),
                                              f"{restore('ours', node):.2f} / "
                                              f"{restore('kit', k.node) if k else 0:.2f}", "")))
                    r["targets"] = verdict(targets.hardening_row(r))
                    out.append("| " + " | ".join(r[h] for h in LEAST_HEAD) + " |")
    for name in ("cml_latch", "cml_dff"):
        for corner in spec.used("hardening"):
            ours = cellres.get((name, f"jlc_{name}", corner), [])
            kit = cellres.get((KIT_LATCH, KIT_LATCH, corner), [])
            for node in dict.fromkeys(r.node for r in ours):
                o, k = least(ours, node, PULL_DOWN), least(kit, None, PULL_DOWN)
                r = dict(zip(LEAST_HEAD, (f"jlc_{name}", node, STRIKE[PULL_DOWN], corner, fc(o.qcrit), o.state,
                                          KIT_LATCH, fc(k.qcrit) if k else "-",
                                          f"{k.node} (its weakest storage node)" if k else "-", ratio(o, k),
                                          "-", "")))
                r["targets"] = verdict(targets.hardening_row(r))
                out.append("| " + " | ".join(r[h] for h in LEAST_HEAD) + " |")
    return out


def margin_lines(rows: list[str]) -> list[str]:
    """Where the margin comes from: the least-table rows of the logic cells held to the same
    node of the kit's cell, grouped by the width of our restoring devices against the kit's
    (as wide, wider, narrower), each group's range of ours / kit and its cells."""
    from .. import targets
    groups = {"as wide": [], "wider": [], "narrower": []}
    for r in targets.md_tables("\n".join(table(LEAST_HEAD, rows)))[0]:
        if ("-" in (r["ours/kit"], r["restoring W ours / kit (um)"]) or r["ours/kit"].startswith("inf")
                or "(the same node)" not in r["kit node"]):
            continue
        wo, wk = (float(x) for x in r["restoring W ours / kit (um)"].split("/"))
        key = "as wide" if abs(wo - wk) <= 0.01 * wk else ("wider" if wo > wk else "narrower")
        groups[key].append((targets.number(r["ours/kit"]), r["cell"]))
    out = []
    for key, g in groups.items():
        if g:
            out.append(f"- restoring devices {key} {'as' if key == 'as wide' else 'than'} the kit's: {len(g)} rows, "
                       f"ours {min(g)[0]:.3f}x to {max(g)[0]:.3f}x the kit's ({', '.join(sorted(set(c for _, c in g)))})")
    return out


def verdict(figs: list) -> str:
    return "met" if all(f.met for f in figs) else "**missed**: below the kit's"


def state_rows(res: list[Result]) -> list[str]:
    cellres = by_cell(res)
    out = []
    for n in logic_cells():
        c = cells.get(n)
        for corner in spec.used("hardening"):
            kit = {(r.node, r.state, r.polarity): r for r in cellres.get((n, c.kit_cell, corner), [])}
            for o in cellres.get((n, c.full_name, corner), []):
                k = kit.get((o.node, o.state, o.polarity))
                g = lambda r: "-" if r is None or r.glitch is None else f"{r.glitch * 1e12:.1f}"
                out.append("| " + " | ".join((c.full_name, o.node, o.state, STRIKE[o.polarity], corner, fc(o.qcrit),
                                               c.kit_cell, fc(k.qcrit) if k else "-", ratio(o, k),
                                               f"{g(o)} / {g(k)}")) + " |")
    return out


def hold_rows(res: list[Result]) -> list[str]:
    cellres = by_cell(res)
    return ["| " + " | ".join((r.cell, r.node, r.state, STRIKE[r.polarity], corner, fc(r.qcrit))) + " |"
            for name in STORAGE for corner in spec.used("hardening")
            for r in cellres.get((name, name if name == KIT_LATCH else f"jlc_{name}", corner), [])]


def table(head: tuple, rows: list[str]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head), *rows]


def render(res: list[Result], gaps: list[Spacing], command: str, commit: str) -> str:
    from .. import targets
    corners = " and ".join(spec.used("hardening"))
    least = least_rows(res)
    inv = [targets.number(r["ours/kit"]) for r in targets.md_tables("\n".join(table(LEAST_HEAD, least)))[0]
           if r["cell"].startswith("jlc_inv_") and r["ours/kit"] not in ("-",) and not r["ours/kit"].startswith("inf")]
    inverters = (f"{(min(inv) - 1) * 100:+.1f} to {(max(inv) - 1) * 100:+.1f} %" if inv else "no figure")
    pairs = [targets.number(r["ours/kit"]) for r in targets.md_tables("\n".join(table(LEAST_HEAD, least)))[0]
             if r["cell"].startswith("jlc_cml_") and r["ours/kit"] != "-" and not r["ours/kit"].startswith("inf")]
    cml = f"{min(pairs):.2f}x to {max(pairs):.2f}x" if pairs else "no figure against"
    lines = [
        f"# Hardening: critical charge and the CML latch pair (generated by `{command}`)", "",
        f"Made by `{command}` at commit {commit} (source: `src/jlc/char/upset.py`), at {corners}.", "",
        "## Critical charge", "",
        f"A particle strike as a double-exponential current (ngspice's EXP source: rise {TAU_RISE * 1e12:g} ps, "
        f"fall {TAU_FALL * 1e12:g} ps, charge Q = i0 x ({TAU_FALL * 1e12:g} - {TAU_RISE * 1e12:g}) ps), drawn "
        "out of a node that is high (a strike on its n-diffusion: pulled down) or pushed into a node that is "
        "low (its p-diffusion: pushed up). Logic cells: every output and every inner node that drives a gate "
        "(the clock buffer's first stage, the xor and mux inner nodes; not a node inside a series stack), in "
        "every input state, the inputs held by ideal sources, on our extracted netlists and on the kit's "
        f"nearest cells (schematics). Each output drives one input of our extracted jlc_{LOAD}, ours and the "
        "kit's alike. A node is upset when it crosses 50 % VDD. The critical charge: bisection from 0 to "
        f"{Q_MAX * FC:.0f} fC, {STEPS} halvings (a count), the upper end of the last bracket "
        f"({Q_MAX * FC / 2 ** STEPS:.3f} fC wide); fixed largest step {STEP * 1e12:g} ps, runs of "
        f"{T_RUN * 1e12:.0f} ps. Inner nodes are named as in our schematic: a kit node of the same signature "
        "(the devices on it and the devices it drives) is the same node.", "",
        f"Target (`src/jlc/targets.py`; misses in `reports/unmet.md`): every node of ours at or above "
        f"{targets.limit('qcrit_vs_kit', spec.used('hardening')[0]):g}x the kit's nearest cell at the same load, "
        "struck the same way: the least over the input states of ours against the least of the same node of "
        "the kit's cell, or, where the kit cell has no such node, of its weakest inner node (for an inner node "
        "of ours) or its weakest node. The CML latches' pairs are held to the kit's latch "
        f"{KIT_LATCH} (its weakest storage node pulled down). A row whose kit column reads '-' (the kit cell has "
        "no node struck that way) is not judged.", "",
        "### Least critical charge per node", "",
        *table(LEAST_HEAD, least), "",
        "Restoring W: the width of the devices that pull the node back (PMOS on a node pulled down, NMOS on one "
        "pushed up), every device on the node, on or off in that state.", "",
        "Where the margin comes from (the logic rows above held to the same node of the kit's cell, by the "
        "width of their restoring devices):", "",
        *margin_lines(least), "",
        "With restoring devices as wide as the kit's, the difference comes from the node's capacitance (the "
        "extracted junctions and wiring of our layout against the kit's schematic, which carries its devices' "
        f"junctions and no wiring: {inverters} on the inverters, whose devices are the kit's sizes) and from how "
        "the devices are arranged (a transmission gate's output is restored through the input that drives it, "
        "a stack through its series devices). Wider restoring devices (the clock buffers, sized for "
        "equal rise and fall) buy the rest; where ours are narrower, ours can fall below the kit's. The CML "
        f"pairs' margin is not set by devices of this kind but by their small swing and resistive loads: {cml} "
        f"the kit latch's weakest storage node (the rows held to {KIT_LATCH} above).", "",
        "### Every node and input state", "",
        f"Glitch: the time the node spends past 50 % VDD when {Q_GLITCH * FC:.0f} fC strikes it (an output: "
        f"the input of the jlc_{LOAD} it drives); '-' where it does not cross. The kit's column: its same node "
        "in the same input state, struck the same way; '-' where that node sits at the other level in that "
        "state (the kit's sg13g2_mux2_1 does not invert) or the kit cell has no such node.", "",
        *table(STATE_HEAD, state_rows(res)), "",
        "### Storage pairs in hold", "",
        f"The kit's {KIT_LATCH} (its pair {KIT_STORAGE[0]} / {KIT_STORAGE[1]}), our jlc_cml_latch and both "
        "latches of jlc_cml_dff: the state written through the cell's own inputs (the latch transparent with "
        f"the data, then holding; each phase {T_PHASE * 1e9:g} ns), the data input then taking the other "
        f"value; the strike {T_SETTLE_HOLD * 1e12:.0f} ps after the last edge; upset when the pair ends "
        f"{T_AFTER * 1e9:g} ns later the other way round. The same run with no strike holds the state (checked "
        "at the strike and at the end). The CML nodes carry only n-diffusion (NMOS drains) and poly resistors: "
        "they can only be pulled down, and only the high one of a pair can flip it. CML levels: the ideal "
        "inputs swing 0.4 V below VDD; each Q / QN pair drives one jlc_cml_buf.", "",
        *table(HOLD_HEAD, hold_rows(res)), "",
        "## CML latch differential-node spacing", "",
        "From the drawn GDS (KLayout's connectivity: source/drain diffusion = Activ less GatPoly, contacts, "
        "Metal1, Via1, Metal2 and their labels): the nearest edges of the diffusion on the two nodes of each "
        "storage pair (the hold pair's and the track pair's drains on each node) and each node's diffusion "
        "area. The master pair of jlc_cml_dff has no label: it is the diffusion at the position Magic names "
        "its node by.", "",
        *table(SPACING_HEAD, [f"| {g.cell} | {g.pair} | {g.distance:.3f} | {g.area_a:.3f} / {g.area_b:.3f} |"
                              for g in gaps]), "",
        "Charge sharing: a strike deposits its charge within about a micrometre of its track, so with the two "
        "nodes' diffusion this close a strike between them is collected by both. Both nodes then fall "
        "together: a common-mode disturbance, which a differential latch rejects, while a strike on one side "
        "alone is what the table above measures. Closer halves trade a lower single-side margin (less "
        "diffusion per node, hence less capacitance) for more strikes that reach both sides; the areas show "
        "how unequal the two nodes' capacitance is.", ""]
    return "\n".join(lines)
