"""The CML measurements: static swing and tail current, delay at fan-out 1 and 2,
maximum rate, and the flip-flop as a divide-by-two.  Every bench drives the cell
under test through jlc_cml_buf drivers from ideal sources and loads it with
jlc_cml_buf fan-out, all biased by one jlc_cml_bias.

A netlist is either the hand-written schematics or Magic's extraction; the tail
node of each stage is named T in both, and an ammeter is put in series with it.
"""
import math
import re
from dataclasses import dataclass, asdict
from pathlib import Path

from .. import JlcError, paths
from . import CmlCell, get, schematic_text, subckts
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
    stages = [(f"{inst}.xmaster", "jlc_cml_latch"), (f"{inst}.xslave", "jlc_cml_latch")] \
        if cell.sequential == "dff" else [(inst, cell.full_name)]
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
    return out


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
    for sub, prefix in ((cell.full_name, "xdut"),) if cell.sequential != "dff" else \
            (("jlc_cml_latch", "xdut.xmaster"), ("jlc_cml_latch", "xdut.xslave")):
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
           noise_ua: float = 0.0) -> dict:
    """jlc_cml_dff with QN fed back to D: does Q divide the clock by two at f_clk, and
    with what single-ended swing?  `noise_ua` adds white current noise into Q (rms), so
    a symmetric metastable state cannot pass for a stopped divider (or hide one)."""
    cell = get(cell_name)
    head, vdd = header(corner_name, "divider")
    period = 1 / f_clk
    cycles, keep = 24, 10
    body = lib + supplies(vdd) + ideal_pair("CK", vdd, f"sin(2*pi*{f_clk:.6g}*time)") + driver("CK")
    body += f"XDUT QN Q CK CKN Q QN VBN VDDUT VSS {cell.full_name}\n" + fanout(["Q"], fo - 1 if fo > 1 else 0)
    # a noiseless divider can rest at its symmetric point: pull Q down for the first two periods
    body += f"IKICK Q 0 PULSE(0 50u 0 10p 10p {2 * period:.4g} 1)\n"
    if noise_ua:
        body += f".option seed=1\nINOISE Q 0 TRNOISE({noise_ua:g}u {period / 40:.4g} 0 0)\n"
    step = period / 80
    w = transient(cell.full_name, body, corner_name, ["q", "qn", "ck", "ckn"], cycles * period, step,
                  work, f"toggle_{corner_name}_{f_clk / 1e9:.2f}G", "divider")
    t0 = (cycles - keep) * period
    xq = crossings(w.t, w.diff("q", "qn"), t0)
    win = [v for t, v in zip(w.t, w.v["q"]) if t >= t0]
    return {"f_clk": f_clk, "crossings": len(xq), "expected": keep,
            "divides": divides_by_two(xq, period, keep), "swing": max(win) - min(win)}


def max_toggle(cell_name: str, lib: str, corner_name: str, stated_swing: float, fo: int, work: Path,
               lo: float = 1e9, hi: float = 40e9, log=None, steps: int = 7,
               min_swing: float | None = None) -> dict:
    """Highest clock frequency where Q still divides and reaches 80 % of the stated swing
    (bisection on a frequency the divider passes and one it fails)."""
    floor = 0.8 * stated_swing if min_swing is None else min_swing
    ok = lambda r: r["divides"] and r["swing"] >= floor
    # a divider can fail at a low rate and pass above it (clock pair too slow to steer):
    # the bisection starts from `lo` and states that case as f_max 0
    rlo = toggle(cell_name, lib, corner_name, lo, fo, work)
    if not ok(rlo):     # a result, not an error: the report and the sizer state it
        return {"f_max": 0.0, "bounded": True, "at_max": rlo, "fails_at": lo}
    rhi = toggle(cell_name, lib, corner_name, hi, fo, work)
    if ok(rhi):
        return {"f_max": hi, "bounded": False, "at_max": rhi}
    best = rlo
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        r = toggle(cell_name, lib, corner_name, mid, fo, work)
        if log:
            log(f"  {cell_name} {corner_name} {mid / 1e9:.2f} GHz: {'ok' if ok(r) else 'fails'} "
                f"(swing {r['swing'] * 1e3:.0f} mV, {r['crossings']}/{r['expected']} crossings)")
        if ok(r):
            lo, best = mid, r
        else:
            hi = mid
    return {"f_max": lo, "bounded": True, "at_max": best}


def toggle_band(cell_name: str, lib: str, corner_name: str, freqs: list[float], min_swing: float,
                fo: int, work: Path) -> dict:
    """The highest clock rate of `freqs` (ascending) up to which the divider divides at every
    listed rate with Q swinging at least `min_swing`; 0 if it fails at the first.  Not a
    bisection: a divider can fail at a low rate and pass above it."""
    runs = [toggle(cell_name, lib, corner_name, f, fo, work) for f in freqs]
    f_max, at = 0.0, None
    for r in runs:
        if not (r["divides"] and r["swing"] >= min_swing):
            break
        f_max, at = r["f_clk"], r
    return {"f_max": f_max, "at_max": at, "runs": runs}
