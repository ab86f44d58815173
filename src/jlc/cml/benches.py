"""The CML measurements: static swing and tail current, delay at fan-out 1 and 2,
maximum rate, and the flip-flop as a divide-by-two.  Every bench drives the cell
under test through jlc_cml_buf drivers from ideal sources and loads it with
jlc_cml_buf fan-out, all biased by one jlc_cml_bias.

A netlist is either the schematics (written as source) or Magic's extraction; the tail
node of each stage is named T in both, and an ammeter is put in series with it.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError
from . import CmlCell, get, subckts, uses
from .sim import header, operating_point, transient

DRIVE_SWING = 0.4        # ideal sources into the driver buffers (they regenerate the level)
IREF = 50e-6             # the one reference current into jlc_cml_bias (from outside the library)


TAIL_NODE = re.compile(r"^T\d?$")     # tail nodes: T, or T1..T9 in cells with several tails


def with_ammeters(text: str) -> str:
    """Put a 0 V source between each tail node (T, T1..T9) and its tail device (drain on
    that node, gate VBN): VAMT for T, VAMT1 for T1, ..."""
    out = []
    for name, body in subckts(text).items():
        lines, meters = [], []
        for line in body.splitlines():
            w = line.split()
            if w and w[0][0] in "Xx" and len(w) > 5 and w[5].startswith("sg13_lv_nmos") \
                    and TAIL_NODE.match(w[1]) and w[2] == "VBN":
                meters.append(f"VAM{w[1]} {w[1]} {w[1]}_AM 0")
                w[1] = w[1] + "_AM"
                line = " ".join(w)
            if meters and w and w[0].lower() == ".ends":
                lines += list(dict.fromkeys(meters))
            lines.append(line)
        out.append("\n".join(lines))
    return "\n".join(out) + "\n"


def library(source: dict[str, str] | None = None) -> str:
    """Subcircuits of every CML cell: from the schematics, with extracted views of the
    cells named in `source` (cell short name -> netlist text) taking their place."""
    texts = {}
    for name in ("cml_bias", "cml_buf", "cml_latch", "cml_and2", "cml_xor2", "cml_mux2", "cml_dff"):
        texts.update(subckts(get(name).schematic.read_text()))
    for name, text in (source or {}).items():
        texts.update(subckts(text))
    return with_ammeters("\n".join(texts.values()))


def tail_stages(cell: CmlCell, lib: str, inst: str = "xdut") -> list[list[str]]:
    """The ammeter vectors of each stage of the cell (a stage: one subcircuit with its own
    loads; every tail of a stage counts).  An error if a stage has no metered tail."""
    if cell.name == "cml_bias":
        return []
    subs = subckts(lib)
    stages = stage_subckts(cell, lib, inst)
    out = []
    for prefix, sub in stages:
        vs = [f"i(v.{prefix}.{l.split()[0].lower()})" for l in subs.get(sub, "").splitlines()
              if l.split() and l.split()[0].upper().startswith("VAMT")]
        if not vs:
            raise JlcError(cell.full_name, f"{sub} has no tail node named T (no ammeter: its current is unknown)")
        loose = [w[0] for w in (l.split() for l in subs[sub].splitlines())
                 if len(w) > 5 and w[0][0] in "Xx" and w[5].startswith("sg13_lv_nmos") and w[2] == "VBN"
                 and w[3] == "VSS" and w[1] != "VSS" and not w[1].endswith("_AM")]
        if loose:   # a mirrored tail on a node not named T..T9: its current would go uncounted
            raise JlcError(cell.full_name, f"{sub}: tail devices {loose} have no ammeter (name their drain T1..T9)")
        out.append(vs)
    if cell.sequential == "dff" and len(stages) == 1:     # a flat extraction: a tail per latch
        if len(out[0]) != 2:
            raise JlcError(cell.full_name, f"a flat flip-flop needs one tail node per latch (T1, T2), "
                                           f"found {out[0]}")
        out = [[v] for v in out[0]]
    return out


def stage_subckts(cell: CmlCell, lib: str, inst: str = "xdut") -> list[tuple[str, str]]:
    """(instance path, subcircuit) of each stage: the flip-flop's two latches where its
    netlist instantiates them (the schematic), else the cell itself (also a flip-flop
    extracted flat from its layout)."""
    if cell.sequential == "dff" and "jlc_cml_latch" in uses(subckts(lib).get(cell.full_name, "")):
        return [(f"{inst}.xmaster", "jlc_cml_latch"), (f"{inst}.xslave", "jlc_cml_latch")]
    return [(inst, cell.full_name)]


def tail_vectors(cell: CmlCell, lib: str, inst: str = "xdut") -> list[str]:
    return [v for st in tail_stages(cell, lib, inst) for v in st]


def ideal_pair(name: str, vdd: float, wave: str) -> str:
    """An ideal differential source around VDD - DRIVE_SWING/2; wave(sign) gives the
    value expression for each half."""
    return f"E{name} {name}_i 0 VOL='{vdd - DRIVE_SWING / 2} + {DRIVE_SWING / 2}*({wave})'\n" \
           f"E{name}N {name}N_i 0 VOL='{vdd - DRIVE_SWING / 2} - {DRIVE_SWING / 2}*({wave})'\n"


def driver(net: str) -> str:
    """A jlc_cml_buf between the ideal source and the cell's pin pair."""
    return f"XDRV_{net} {net}_i {net}N_i {net} {net}N VBN VDD VSS jlc_cml_buf\n"


def fanout(outs: list[str], fo: int) -> str:
    return "".join(f"XFO_{o}{k} {o} {o}N FO_{o}{k} FO_{o}{k}N VBN VDD VSS jlc_cml_buf\n"
                   for o in outs for k in range(fo))


def dut_card(cell: CmlCell, inst: str = "XDUT", vdd_net: str = "VDDUT") -> str:
    return f"{inst} " + " ".join(cell.ports[:-2] + [vdd_net, "VSS"]) + f" {cell.full_name}\n"


def supplies(vdd: float) -> str:
    # the cell under test has its own supply: its current is its power
    return (f"VDD VDD 0 {vdd}\nVDUT VDDUT 0 {vdd}\nVSS VSS 0 0\nIREF VDD IREF {IREF}\n"
            "XBIAS IREF VBN VSS jlc_cml_bias\n")


@dataclass
class Static:
    swing: float          # single-ended output swing (V): high minus low level
    tail_ua: float        # tail current, all stages (uA)
    tail_per_stage_ua: float
    power_uw: float       # the cell's supply current x VDD (tails and level shifters)
    vbn: float


def static(cell: CmlCell, corner_name: str, lib: str, work: Path) -> Static:
    """DC: the output pair at both logic levels of the first input; swing, tail, power."""
    if cell.name == "cml_bias":
        head, vdd = header(corner_name, "bias")
        op = operating_point(cell.full_name, lib + supplies(vdd), corner_name, ["v(vbn)", "v(iref)"],
                             work, f"static_{corner_name}", "bias")
        return Static(0.0, 0.0, 0.0, IREF * vdd * 1e6, op["v(vbn)"])
    head, vdd = header(corner_name, cell.name)
    levels = []
    for level in (1, -1):
        body = lib + supplies(vdd)
        for i in cell.inputs:
            # every input at the same level: buf/and2/mux2(S=1: A1) follow it; xor2 gives 0 at both
            lvl = level if not (cell.name == "cml_xor2" and i == "B") else 1
            body += ideal_pair(i, vdd, str(lvl)) + driver(i)
        body += dut_card(cell) + fanout(list(cell.outputs), 1)
        if cell.sequential:   # transparent / captured: settle with the clock high
            body = body.replace(ideal_pair("CK", vdd, str(level)), ideal_pair("CK", vdd, "1"))
        o = cell.outputs[0]
        prints = [f"v({o})", f"v({o}n)", "-i(vdut)", "v(vbn)"] + tail_vectors(cell, lib)
        levels.append(operating_point(cell.full_name, body, corner_name, prints, work,
                                      f"static_{corner_name}_{level}", cell.name))
    o = cell.outputs[0]
    hi = max(levels[0][f"v({o})"], levels[1][f"v({o})"])
    lo = min(levels[0][f"v({o})"], levels[1][f"v({o})"])
    tails = [sum(levels[0][t] for t in st) for st in tail_stages(cell, lib)]
    return Static(hi - lo, sum(tails) * 1e6, max(tails) * 1e6, levels[0]["-i(vdut)"] * vdd * 1e6,
                  levels[0]["v(vbn)"])


def headroom(cell: CmlCell, corner_name: str, lib: str, work: Path) -> dict:
    """Stack headroom: Vds - Vdsat of every conducting device (Ids > 10 % of its stage's
    tail) with the inputs at either level; the smallest margin and the device that has it."""
    if cell.name == "cml_bias":
        return {}
    head, vdd = header(corner_name, cell.name)
    devices = []
    for prefix, sub in stage_subckts(cell, lib):
        text = subckts(lib)[sub]          # the netlist under test (schematic or variant)
        devices += [f"{prefix}.{w[0].lower()}" for w in (l.split() for l in text.splitlines())
                    if w and w[0][0] in "Xx" and "sg13_lv_nmos" in w]
    worst = None
    for level in (1, -1):
        body = lib + supplies(vdd)
        for i in cell.inputs:
            lvl = level if not (cell.name == "cml_xor2" and i == "B") else 1
            if cell.sequential and i == "CK":
                lvl = 1
            body += ideal_pair(i, vdd, str(lvl)) + driver(i)
        body += dut_card(cell) + fanout(list(cell.outputs), 1)
        prints = [f"@n.{d}.nsg13_lv_nmos[{v}]" for d in devices for v in ("ids", "vds", "vdss")]
        prints += tail_vectors(cell, lib)
        op = operating_point(cell.full_name, body, corner_name, prints, work, f"headroom_{corner_name}_{level}",
                             cell.name)
        tail = max(sum(op[t] for t in st) for st in tail_stages(cell, lib))
        for d in devices:
            ids, vds, vdss = (op[f"@n.{d}.nsg13_lv_nmos[{v}]"] for v in ("ids", "vds", "vdss"))
            if ids > 0.1 * tail:
                m = vds - vdss
                if worst is None or m < worst["margin"]:
                    worst = {"margin": m, "device": d.removeprefix("xdut.").upper(), "vds": vds, "vdsat": vdss}
    return worst


def crossings(t: list[float], y: list[float], t0: float = 0.0) -> list[float]:
    """Times where y crosses zero (linear interpolation), after t0."""
    out = []
    for k in range(1, len(t)):
        if t[k] >= t0 and (y[k - 1] < 0) != (y[k] < 0):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (-y[k - 1]) / (y[k] - y[k - 1]))
    return out


def divides_by_two(xq: list[float], period: float, keep: int) -> bool:
    """Q of a divider crosses once per clock period: the right count in the window and
    every interval within 15 % of the period (a random or doubled wobble fails)."""
    if abs(len(xq) - keep) > 1 or len(xq) < 2:
        return False
    return all(abs((b - a) - period) <= 0.15 * period for a, b in zip(xq, xq[1:]))


def toggle(cell_name: str, lib: str, corner_name: str, f_clk: float, fo: int, work: Path,
           noise_ua: float = 0.0, ideal_clock: tuple[float, float] | None = None) -> dict:
    """jlc_cml_dff with QN fed back to D: does Q divide the clock by two at f_clk, and
    with what single-ended swing?  `noise_ua` adds white current noise into Q (rms), so
    a symmetric metastable state cannot pass for a stopped divider (or hide one).  The
    clock: a sine through a jlc_cml_buf; with `ideal_clock` (common mode, single-ended
    swing in V) an ideal sine straight on CK/CKN instead (the latches alone, no driver)."""
    cell = get(cell_name)
    head, vdd = header(corner_name, "divider")
    period = 1 / f_clk
    # 24 periods: with 16 the divider's verdicts at the report's bisection ends change
    cycles, keep = 24, 10
    body = lib + supplies(vdd)
    if ideal_clock:
        cm, sw = ideal_clock
        body += f"VCK CK 0 SIN({cm:.4g} {sw / 2:.4g} {f_clk:.6g})\nVCKN CKN 0 SIN({cm:.4g} {-sw / 2:.4g} {f_clk:.6g})\n"
    else:
        body += ideal_pair("CK", vdd, f"sin(2*pi*{f_clk:.6g}*time)") + driver("CK")
    body += f"XDUT QN Q CK CKN Q QN VBN VDDUT VSS {cell.full_name}\n" + fanout(["Q"], fo - 1 if fo > 1 else 0)
    # a noiseless divider can rest at its symmetric point: pull Q down for the first two periods
    body += f"IKICK Q 0 PULSE(0 50u 0 10p 10p {2 * period:.4g} 1)\n"
    if noise_ua:
        body += f".option seed=1\nINOISE Q 0 TRNOISE({noise_ua:g}u {period / 40:.4g} 0 0)\n"
    step = period / SAMPLES
    tag = "_ideal" if ideal_clock else ""
    w = transient(cell.full_name, body, corner_name, ["q", "qn", "ck", "ckn"], cycles * period, step,
                  work, f"toggle{tag}_{corner_name}_{f_clk / 1e9:.2f}G", "divider")
    t0 = (cycles - keep) * period
    xq = crossings(w.t, w.diff("q", "qn"), t0)
    win = [v for t, v in zip(w.t, w.v["q"]) if t >= t0]
    return {"f_clk": f_clk, "crossings": len(xq), "expected": keep,
            "divides": divides_by_two(xq, period, keep), "swing": max(win) - min(win)}


def toggle_band(cell_name: str, lib: str, corner_name: str, freqs: list[float], min_swing: float,
                fo: int, work: Path, ideal_clock: tuple[float, float] | None = None) -> dict:
    """The highest clock rate of `freqs` (ascending) up to which the divider divides at every
    listed rate with Q swinging at least `min_swing`; 0 if it fails at the first.  Not a
    bisection: a divider can fail at a low rate and pass above it."""
    runs = [toggle(cell_name, lib, corner_name, f, fo, work, ideal_clock=ideal_clock) for f in freqs]
    f_max, at = 0.0, None
    for r in runs:
        if not (r["divides"] and r["swing"] >= min_swing):
            break
        f_max, at = r["f_clk"], r
    return {"f_max": f_max, "at_max": at, "runs": runs}


# ---- delay and bit rate (reports/cml.md) ------------------------------------------

DRIVE_EDGE = 10e-12      # ideal sources' edge (0-100 %) into the driver buffers
SETTLE = 400e-12         # time between input events in the delay benches
LEAD = 100e-12           # the first input event: the bench rests at its operating point until then
# Time steps, each checked against half of it on every bench of reports/cml.md:
DELAY_STEP = 0.5e-12     # delay benches: at 0.25 ps no delay or transition moves by 0.01 ps
SETTLED_STEP = 2e-12     # the flip-flop's settled levels: at 1 ps none moves by 0.01 mV (uA, uW)
# Steps per bit (bit rate) and per clock period (divider).  Not converged at the bisections'
# resolution: at half the step the swing rises by 0.5 to 2 mV, which moves a bisection end
# whose margin to its floor is smaller than that (reports/cml.md states its rates at this step).
SAMPLES = 80


def pwl_pair(name: str, vdd: float, start: int, edges: list[float], edge: float = DRIVE_EDGE) -> str:
    """An ideal differential source at level `start` (+1/-1) that flips at each time in
    `edges` (each flip a linear ramp of `edge`), around VDD - DRIVE_SWING/2."""
    pts, lvl = [(0.0, start)], start
    for t in edges:
        pts += [(t - edge / 2, lvl), (t + edge / 2, -lvl)]
        lvl = -lvl
    mid, a = vdd - DRIVE_SWING / 2, DRIVE_SWING / 2
    fmt = lambda s: " ".join(f"{t:.6g} {mid + s * a * v:.6g}" for t, v in pts)
    return f"V{name} {name}_i 0 PWL({fmt(1)})\nV{name}N {name}N_i 0 PWL({fmt(-1)})\n"


def pattern_pair(name: str, vdd: float, bit: float) -> str:
    """An ideal 1010... differential source of bit time `bit` (edges min(DRIVE_EDGE, bit/4))."""
    edge = min(DRIVE_EDGE, bit / 4)
    lo, hi = vdd - DRIVE_SWING, vdd
    pulse = lambda a, b: f"PULSE({a:.6g} {b:.6g} {bit / 2:.6g} {edge:.6g} {edge:.6g} {bit - edge:.6g} {2 * bit:.6g})"
    return f"V{name} {name}_i 0 {pulse(lo, hi)}\nV{name}N {name}N_i 0 {pulse(hi, lo)}\n"


@dataclass(frozen=True)
class Arc:
    """One measured path: `pin` moves (its waveform from `stimulus`), the other inputs sit
    at `state` (+1/-1); `when` in the Liberty style for the datasheet."""
    pin: str
    out: str
    state: tuple = ()          # ((input, level), ...)
    kind: str = "comb"         # comb | clock (CK -> Q of the latch or flip-flop)

    @property
    def when(self) -> str:
        return "&".join(("" if v > 0 else "!") + i for i, v in self.state if i != self.pin)

    @property
    def label(self) -> str:
        w = f" when {self.when}" if self.when else ""
        return f"{self.pin} -> {self.out}{w}"


def truth(fn: str, values: dict) -> int:
    """A Verilog expression of the cells (&, |, ^, ~, c ? a : b) at 0/1 inputs."""
    py = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\2 if \1 else \3)", fn).replace("~", "1^")
    return int(eval(py, {}, dict(values))) & 1


def arcs(cell: CmlCell) -> list[Arc]:
    """Every input of a combinational cell in every state of the others that lets it move
    the output; the latch: D -> Q transparent (CK high) and CK -> Q; the flip-flop: CK -> Q."""
    out = cell.outputs[0]
    if cell.sequential == "latch":
        return [Arc("D", out, (("CK", 1),)), Arc("CK", out, (), "clock")]
    if cell.sequential == "dff":
        return [Arc("CK", out, (), "clock")]
    found = []
    for pin in cell.inputs:
        others = [i for i in cell.inputs if i != pin]
        for bits in range(2 ** len(others)):
            st = {i: (bits >> k) & 1 for k, i in enumerate(others)}
            if truth(cell.function[out], st | {pin: 0}) != truth(cell.function[out], st | {pin: 1}):
                found.append(Arc(pin, out, tuple((i, 1 if v else -1) for i, v in st.items())))
    return found


def stimulus(cell: CmlCell, arc: Arc, vdd: float) -> tuple[str, list[float], float]:
    """Sources and drivers for `arc`: the deck text, the times of the trigger edges to
    measure (each moves the output) and the stop time."""
    T = SETTLE
    e = lambda k: LEAD + (k - 1) * T          # the k-th event (k = 1, 1.5, 2, ...)
    if arc.kind == "comb":
        body = "".join(ideal_pair(i, vdd, str(v)) + driver(i) for i, v in arc.state)
        return body + pwl_pair(arc.pin, vdd, -1, [e(1), e(2)]) + driver(arc.pin), [e(1), e(2)], e(3)
    if cell.sequential == "latch":   # D set while CK is low (holding), then CK opens the latch
        ck, d, meas, stop = pwl_pair("CK", vdd, 1, [e(1), e(2), e(3), e(4)]), [e(1.5), e(3.5)], [e(2), e(4)], e(5)
    else:                            # master open while CK is low: D set then, Q moves at CK rising
        ck, d, meas, stop = pwl_pair("CK", vdd, -1, [e(1), e(2), e(3), e(4), e(5)]), [e(2.5), e(4.5)], \
            [e(3), e(5)], e(6)
    return ck + driver("CK") + pwl_pair("D", vdd, -1, d) + driver("D"), meas, stop


def _level(w, sig: list[float], t: float) -> float:
    k = min(range(len(w.t)), key=lambda j: abs(w.t[j] - t))
    return sig[k]


def edge_times(w, sig: list[float], t_from: float, t_to: float) -> tuple[float, float, float]:
    """The zero crossing of a differential signal between t_from and t_to, its 20-80 %
    transition time between the levels at t_from and t_to, and its single-ended swing."""
    v0, v1 = _level(w, sig, t_from), _level(w, sig, t_to)
    x = [t for t in crossings(w.t, sig, t_from) if t <= t_to]
    if not x:
        return None, None, abs(v1 - v0) / 2
    at = lambda f: crossings(w.t, [v - (v0 + f * (v1 - v0)) for v in sig], t_from)[0]
    return x[0], abs(at(0.8) - at(0.2)), abs(v1 - v0) / 2


def delay(cell: CmlCell, arc: Arc, corner_name: str, lib: str, fo: int, work: Path) -> dict:
    """Delay of `arc` with `fo` jlc_cml_buf loads on each output pair: input differential
    zero crossing (at the cell's pins, after its driver) to output differential zero
    crossing, for the output rising and falling; the input's 20-80 % transition time and
    single-ended swing at the cell's pins."""
    head, vdd = header(corner_name, cell.name)
    body, meas, stop = stimulus(cell, arc, vdd)
    body = lib + supplies(vdd) + body + dut_card(cell) + fanout(list(cell.outputs), fo)
    i, o = arc.pin.lower(), arc.out.lower()
    w = transient(cell.full_name, body, corner_name, [i, i + "n", o, o + "n"], stop, DELAY_STEP,
                  work, f"delay_{corner_name}_{arc.pin}_{arc.when.replace('!', 'n').replace('&', '_')}_fo{fo}",
                  cell.name)
    vin, vout = w.diff(i, i + "n"), w.diff(o, o + "n")
    res = {"rise": None, "fall": None, "in_slew": [], "in_swing": [], "out_swing": []}
    for t in meas:
        t_in, slew, swing = edge_times(w, vin, t - SETTLE / 2, t + SETTLE / 2)
        if t_in is None:
            raise JlcError(cell.full_name, f"{arc.label}: the input did not cross near {t * 1e12:.0f} ps")
        t_out, _, oswing = edge_times(w, vout, t_in, t + SETTLE * 0.95)
        if t_out is None:
            raise JlcError(cell.full_name, f"{arc.label} at {corner_name}: the output did not move "
                                           f"after the input edge at {t * 1e12:.0f} ps")
        rising = _level(w, vout, t + SETTLE * 0.95) > 0
        res["rise" if rising else "fall"] = t_out - t_in
        res["in_slew"].append(slew)
        res["in_swing"].append(swing)
        res["out_swing"].append(oswing)
    if res["rise"] is None or res["fall"] is None:
        raise JlcError(cell.full_name, f"{arc.label}: the output did not both rise and fall")
    res["mean"] = (res["rise"] + res["fall"]) / 2
    res["in_slew"] = max(res["in_slew"])
    res["in_swing"] = min(res["in_swing"])
    res["out_swing"] = min(res["out_swing"])
    return res


def bit_rate(cell: CmlCell, arc: Arc, corner_name: str, lib: str, rate: float, fo: int, work: Path) -> dict:
    """`arc`'s pin driven with 1010... at `rate` bit/s through its driver: does the output
    cross once per bit, and with what single-ended swing (last `keep` bits)?"""
    if arc.kind != "comb":
        raise JlcError(cell.full_name, f"{arc.label}: a bit pattern needs a data arc")
    head, vdd = header(corner_name, cell.name)
    bit = 1 / rate
    # 24 bits: with 16 the swing in the last 12 moves by up to 4 mV (the bias still settles)
    bits, keep = 24, 12
    body = lib + supplies(vdd) + "".join(ideal_pair(i, vdd, str(v)) + driver(i) for i, v in arc.state)
    body += pattern_pair(arc.pin, vdd, bit) + driver(arc.pin) + dut_card(cell) + fanout(list(cell.outputs), fo)
    o = arc.out.lower()
    w = transient(cell.full_name, body, corner_name, [o, o + "n"], bits * bit, bit / SAMPLES, work,
                  f"bits_{corner_name}_{arc.pin}_{rate / 1e9:.3f}G", cell.name)
    t0 = (bits - keep) * bit
    x = crossings(w.t, w.diff(o, o + "n"), t0)
    win = [v for t, v in zip(w.t, w.v[o]) if t >= t0]
    return {"rate": rate, "crossings": len(x), "expected": keep,
            "follows": divides_by_two(x, bit, keep), "swing": max(win) - min(win)}


def highest(run, ok, lo: float, hi: float, steps: int = 7) -> dict:
    """The highest rate between lo and hi (log bisection, `steps` steps) at which
    ok(run(rate)): 0 if lo fails.  hi is run only where the answer leans on it, when every
    step passed: hi (unbounded) if it passes too.  A step that fails bounds the answer
    whatever hi does (a failure below hi is a failure)."""
    rlo = run(lo)
    if not ok(rlo):
        return {"rate": 0.0, "bounded": True, "at": rlo, "fails_at": lo}
    top, best = hi, rlo
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        r = run(mid)
        if ok(r):
            lo, best = mid, r
        else:
            hi = mid
    if hi == top:
        rhi = run(top)
        if ok(rhi):
            return {"rate": top, "bounded": False, "at": rhi}
    return {"rate": lo, "bounded": True, "at": best, "fails_at": hi}


def max_bit_rate(cell: CmlCell, arc: Arc, corner_name: str, lib: str, min_swing: float, fo: int, work: Path,
                 lo: float = 1e9, hi: float = 80e9, steps: int = 7) -> dict:
    """Highest 1010 bit rate at which the output follows every bit with at least `min_swing`."""
    return highest(lambda r: bit_rate(cell, arc, corner_name, lib, r, fo, work),
                   lambda r: r["follows"] and r["swing"] >= min_swing, lo, hi, steps)


def settled(cell: CmlCell, corner_name: str, lib: str, work: Path) -> Static:
    """A sequential cell's static figures from a transient: Q written high then low through
    the clock, each level read after settling (the operating point of a cell in hold has no
    defined state).  Swing: between the two levels; tail per stage, supply current: their
    mean over the two levels."""
    head, vdd = header(corner_name, cell.name)
    arc = next(a for a in arcs(cell) if a.kind == "clock")
    body, meas, stop = stimulus(cell, arc, vdd)
    body = lib + supplies(vdd) + body + dut_card(cell) + fanout(list(cell.outputs), 1)
    o = cell.outputs[0].lower()
    stages = tail_stages(cell, lib)
    probes = ["i(vdut)", "v(vbn)"] + [t for st in stages for t in st]
    w = transient(cell.full_name, body, corner_name, [o], stop, SETTLED_STEP, work, f"settled_{corner_name}", cell.name,
                  probes=probes)
    at = lambda sig: [_level(w, w.v[sig], t + SETTLE * 0.95) for t in meas]
    mean = lambda sig: sum(at(sig)) / len(meas)
    levels = at(o)
    tails = [sum(mean(t) for t in st) for st in stages]
    return Static(max(levels) - min(levels), sum(tails) * 1e6, max(tails) * 1e6, -mean("i(vdut)") * vdd * 1e6,
                  mean("v(vbn)"))
