"""`jlc cml-report`: reports/cml.md and docs/datasheets/jlc_cml_<cell>.md, measured on
the extracted netlists of every CML block (cell under test, its driver buffers, its
fan-out buffers and the bias), at typ and slow.

Each cell and corner is a job on a process pool, each job in its own run folder: the
static swing, tail and power, the stack headroom, the delay of every arc at fan-out 1
and 2, and the maximum rate (a 1010 pattern on the slowest data arc); the flip-flop's
divide-by-two searches are jobs of their own (buffered clock, ideal clock).  The results
go to reports/cml.json (with the sha256 of the netlists they were measured on), committed
beside the report, which is rendered from them.  Nothing here is a number of its own:
sizes come from the schematics, areas from the layout builders, the kit's figures from
its LEF and Liberty.
"""
import hashlib
import json
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .. import JlcError, nproc, paths, spec
from .. import targets as tg
from ..flow.ngspice import corner as corner_of
from ..views import datasheet as ds
from ..views import libparse as lp
from ..views.common import write_atomic
from ..views.report import kit_sizes
from . import NAMES, get, subckts
from . import benches, size
from .sim import CORNERS, rc, with_res

REPORT = paths.REPORTS / "cml.md"
DS_DIR = paths.DOCS / "datasheets"
FANOUTS = (1, 2)
RATE_FO = 1                    # fan-out of the maximum-rate benches
SHARE = 0.8                    # the output must reach this share of the stated swing
FLOOR_RES = spec.cml_swing_floor_res()   # rppd section of the swing floor
KIT_LOAD_CELL, KIT_LOAD_PIN = "sg13g2_buf_1", "A"   # the kit's counterpart of one jlc_cml_buf load


# ---- netlists ---------------------------------------------------------------------

def extracted(draw: bool = True) -> dict[str, str]:
    """Cell name -> its extracted netlist text, for every CML block.  A block without a
    layout is an error naming it: the report never falls back to a schematic."""
    from .layout import NAMES as DRAWN, flow
    missing = [n for n in NAMES if n not in DRAWN]
    if missing:
        raise JlcError(", ".join(f"jlc_{n}" for n in missing),
                       "not drawn yet (no CML layout): the report is measured on extracted netlists "
                       "of every block; `jlc cml-report --schematic` gives a schematic-level draft")
    out = {}
    for n in NAMES:
        path = paths.cell_dir(f"jlc_{n}") / f"jlc_{n}.pex.spice"
        if draw:
            path = flow.draw(n)[1].pex_netlist
        elif not path.exists():
            raise JlcError(f"jlc_{n}", f"no extracted netlist at {path} (draw it first)")
        out[n] = path.read_text()
    return out


def library(schematic: bool, draw: bool = True) -> str:
    return benches.library() if schematic else benches.library(extracted(draw))


# ---- measurements (one job per cell and corner) ------------------------------------

def device_card(lib: str, cell_name: str, path: str) -> str:
    """'X8' or 'XSLAVE.XML1' -> the device with its drain, gate and source nets."""
    sub = get(cell_name).full_name
    *insts, dev = path.split(".")
    cards = lambda s: {w[0].upper(): w for w in (l.split() for l in subckts(lib)[s].splitlines()[1:]) if w}
    for inst in insts:
        sub = cards(sub)[inst.upper()][-1]
    w = [n.removesuffix("_AM") for n in cards(sub)[dev.upper()]]     # the ammeter's side of a tail
    return f"{path} (d {w[1]}, g {w[2]}, s {w[3]})"


def data_ok(floor: float):
    """A 1010 pattern passes: the output follows every bit with at least `floor` swing."""
    return lambda r: r["follows"] and r["swing"] >= floor


def divider_ok(floor: float):
    """The divider passes: Q divides the clock by two with at least `floor` swing."""
    return lambda r: r["divides"] and r["swing"] >= floor


def data_rate(cell, arc, c: str, lib: str, floor: float, work: Path) -> dict:
    r = benches.max_bit_rate(cell, arc, c, lib, floor, RATE_FO, work)
    return {"rate": r["rate"], "bounded": r["bounded"], "swing": r["at"]["swing"], "pin": arc.label,
            "fails_at": r.get("fails_at")}


def once(bench):
    """bench(rate) simulated once per rate: the searches of one bench (the Cells table's
    80 % floor and the target's 300 mV floor read the same divider runs) share the runs."""
    runs = {}

    def run(f: float) -> dict:
        if f not in runs:
            runs[f] = bench(f)
        return runs[f]
    return run


def divider_runs(c: str, lib: str, work: Path, ideal_clock: tuple | None = None):
    return once(lambda f: benches.toggle("cml_dff", lib, c, f, RATE_FO, work, ideal_clock=ideal_clock))


def divider_rate(run, floor: float) -> dict:
    """The divider: every rate of the sizing's band must pass in order (a divider can fail
    low and pass higher up), then bisection between the last pass and the first failure.
    `run`: divider_runs of the bench; the band is run up to its first failure."""
    ok = divider_ok(floor)
    f_max, fail = 0.0, None
    for f in size.TOGGLE_BAND:
        if not ok(run(f)):
            fail = f
            break
        f_max = f
    if f_max == 0:
        return {"rate": 0.0, "bounded": True, "swing": run(size.TOGGLE_BAND[0])["swing"], "pin": "CK (divide-by-two)",
                "fails_at": size.TOGGLE_BAND[0]}
    r = benches.highest(run, ok, f_max, fail if fail else 40e9)
    return {"rate": r["rate"], "bounded": r["bounded"], "swing": r["at"]["swing"], "pin": "CK (divide-by-two)",
            "fails_at": r.get("fails_at")}


def rate_bench(name: str, c: str, lib: str, res: dict, which: str, work: Path):
    """run(rate) of the bench behind a measured maximum rate `res[which]` ("rate",
    "rate_target": the divider with its buffered clock; "rate_ideal_clock"), simulated once
    per rate; the ideal clock's levels are the ones `res` states."""
    if name != "cml_dff":
        cell = get(name)
        arc = next(a for a in benches.arcs(cell) if a.label == res[which]["pin"])
        return once(lambda f: benches.bit_rate(cell, arc, c, lib, f, RATE_FO, work))
    ck = res["ideal_clock"] if which == "rate_ideal_clock" else None
    return divider_runs(c, lib, work, (ck["cm"], ck["swing"]) if ck else None)


def rate_ok(name: str, res: dict, which: str):
    """The pass criterion of the search behind `res[which]`, with its floor: 80 % of the
    stated swing `res` holds, or the target's swing (rate_target, rate_ideal_clock)."""
    if name != "cml_dff":
        return data_ok(SHARE * res["swing"])
    return divider_ok(SHARE * res["swing"] if which == "rate" else size.SWING_MIN)


def bracket_errors(name: str, claim: dict, run, ok, swing_tol: float) -> list[str]:
    """A stated maximum rate against its bench: the stated rate passes with the stated swing
    there (within swing_tol), the rate where the search stopped (fails_at) fails, and for the
    divider every band rate below the stated rate passes.  [] when all hold."""
    out = []
    below = [f for f in size.TOGGLE_BAND if f < claim["rate"]] if name == "cml_dff" else []
    out += [f"band rate {f / 1e9:g} GHz fails" for f in below if not ok(run(f))]
    if claim["rate"]:
        r = run(claim["rate"])
        if not ok(r):
            out.append(f"fails at the stated {claim['rate'] / 1e9:.4f} G (swing {r['swing'] * 1e3:.1f} mV)")
        elif abs(r["swing"] - claim["swing"]) > swing_tol:
            out.append(f"swing at {claim['rate'] / 1e9:.4f} G: {r['swing'] * 1e3:.2f} mV, stated "
                       f"{claim['swing'] * 1e3:.2f} mV")
    if claim["bounded"] and ok(run(claim["fails_at"])):
        out.append(f"passes at {claim['fails_at'] / 1e9:.4f} G, where the search stopped")
    return out


SI = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def si_value(v: str) -> float:
    """A SPICE number with an optional scale letter of SI: '1.5f' -> 1.5e-15."""
    v = v.lower()
    return float(v[:-1]) * SI[v[-1]] if v[-1] in SI else float(v)


def net_caps(text: str) -> dict[str, float]:
    """Net -> the extracted capacitance on it (F): every C card, ground and coupling, counted
    on each of its two nets."""
    caps = {}
    for w in (line.split() for line in text.splitlines()):
        if len(w) >= 4 and w[0][0] in "Cc":
            value = si_value(w[3])
            for n in w[1:3]:
                caps[n] = caps.get(n, 0.0) + value
    return caps


def net_diffusion(text: str) -> dict[str, float]:
    """Net -> the MOS diffusion area on it (m2): ad of every device whose drain it is, as
    of every device whose source it is (the junction capacitance the model adds)."""
    area = {}
    for w in (line.split() for line in text.splitlines()):
        if len(w) > 5 and w[0][0] in "Xx" and w[5].startswith("sg13_"):
            p = dict(x.split("=", 1) for x in w[6:] if "=" in x)
            for net, key in ((w[1], "ad"), (w[3], "as")):
                if key in p:
                    area[net] = area.get(net, 0.0) + si_value(p[key])
    return area


def pair_caps(cell, lib: str) -> list[dict]:
    """The extracted wiring capacitance and diffusion area of the two halves of every
    differential pin pair: how symmetric routing and device placement leave each pair,
    measured (schematics carry neither)."""
    text = subckts(lib)[cell.full_name]
    caps, diff = net_caps(text), net_diffusion(text)
    return [{"pair": f"{p}/{p}N", "c": caps.get(p, 0.0), "cn": caps.get(p + "N", 0.0),
             "a": diff.get(p, 0.0), "an": diff.get(p + "N", 0.0)}
            for p in (*cell.inputs, *cell.outputs)]


def static_figures(name: str, c: str, lib: str, work: Path) -> dict:
    """The static figures of one cell at one corner: power and VBN; swing (and where it
    comes from), swing at the floor resistance, tails, stages, stack headroom, pair symmetry."""
    cell = get(name)
    # a flip-flop in hold has no defined operating point: its levels, tails and supply
    # current are read from a transient after Q was written high and low
    settle = cell.sequential == "dff"
    stat = benches.settled if settle else benches.static
    st = stat(cell, c, lib, work)
    res = {"power_uw": st.power_uw, "vbn": st.vbn}
    if name == "cml_bias":
        return res
    room = benches.headroom(cell, c, lib, work)
    floor = stat(cell, with_res(c, FLOOR_RES), lib, work / "floor")
    return res | {"swing": st.swing, "swing_from": "transient" if settle else "operating point",
                  "swing_floor": floor.swing, "tail_ua": st.tail_ua, "tail_per_stage_ua": st.tail_per_stage_ua,
                  "stages": len(benches.tail_stages(cell, lib)),
                  "headroom": room | {"card": device_card(lib, name, room["device"])},
                  "pair_caps": pair_caps(cell, lib)}


def delay_figures(name: str, c: str, lib: str, work: Path, which=None) -> list[dict]:
    """The delay of every arc at every fan-out (or of the (arc label, fan-out) pairs `which`)."""
    cell = get(name)
    return [{"arc": a.label, "pin": a.pin, "when": a.when, "kind": a.kind, "fo": fo,
             **benches.delay(cell, a, c, lib, fo, work)}
            for a in benches.arcs(cell) for fo in FANOUTS if which is None or (a.label, fo) in which]


def measure(job: tuple) -> dict:
    """One part of the figures of one cell at one corner (a process-pool worker, in its own
    run folder): "cell" every static figure, the delays and a data cell's maximum rate;
    the flip-flop's divider with the buffered clock ("divider") and with an ideal sine
    clock ("ideal") are parts of their own."""
    name, c, part, lib, work = job
    cell = get(name)
    t0 = time.monotonic()
    res = {"cell": name, "corner": c}
    if part == "divider":
        run = divider_runs(c, lib, work)
        res["rate"] = divider_rate(run, SHARE * benches.settled(cell, c, lib, work).swing)
        # the specification's target (targets.py, cml_toggle) asks a toggle with Q of at least
        # SWING_MIN: the same divider with that swing as its floor (the sizing's criterion)
        res["rate_target"] = divider_rate(run, size.SWING_MIN)
        return res | {"seconds": time.monotonic() - t0}
    if part == "ideal":
        # the same with an ideal sine clock at the buffer's levels: what the latches alone
        # reach, whatever drives their clock
        _, vdd, _ = corner_of(c)
        sw = benches.static(get("cml_buf"), c, lib, work).swing
        res["ideal_clock"] = {"cm": vdd - sw / 2, "swing": sw}
        res["rate_ideal_clock"] = divider_rate(divider_runs(c, lib, work, (vdd - sw / 2, sw)), size.SWING_MIN)
        return res | {"seconds": time.monotonic() - t0}
    res |= static_figures(name, c, lib, work)
    if name == "cml_bias":
        return res | {"seconds": time.monotonic() - t0}
    res["delays"] = delay_figures(name, c, lib, work)
    if cell.sequential != "dff":
        data = [a for a in benches.arcs(cell) if a.kind == "comb"]
        fo1 = {d["arc"]: d["mean"] for d in res["delays"] if d["fo"] == RATE_FO}
        slowest = max(data, key=lambda a: fo1[a.label])
        res["rate"] = data_rate(cell, slowest, c, lib, SHARE * res["swing"], work)
    return res | {"seconds": time.monotonic() - t0}


PARTS = {"cml_dff": ("divider", "ideal", "cell")}     # every other cell: ("cell",)
ORDER = ["cml_dff", "cml_mux2", "cml_xor2", "cml_latch", "cml_and2", "cml_buf", "cml_bias"]   # slowest first


def jobs_of(lib: str, root: Path) -> list[tuple]:
    """(cell, corner, part, lib, run folder) of every job, the slowest first; every job
    its own folder."""
    names = [n for n in ORDER if n in NAMES] + [n for n in NAMES if n not in ORDER]
    return [(n, c, p, lib, root / n / c / p) for n in names for p in PARTS.get(n, ("cell",)) for c in CORNERS]


def measure_all(lib: str, schematic: bool, jobs: int | None = None, log=print) -> dict:
    """(cell, corner) -> results, on a pool of at most `jobs` processes (slowest first)."""
    root = paths.BUILD / "cml" / "report" / ("schematic" if schematic else "extracted")
    todo = jobs_of(lib, root)
    out, t0 = {}, time.monotonic()
    with ProcessPoolExecutor(max_workers=max(1, min(jobs or nproc(), len(todo)))) as pool:
        futures = {pool.submit(measure, j): j for j in todo}
        for k, f in enumerate(as_completed(futures), 1):
            r = f.result()
            key, part = (r["cell"], r["corner"]), futures[f][2]
            secs = r.pop("seconds")
            out[key] = out.get(key, {}) | r
            log(f"[{k}/{len(todo)}] jlc_{r['cell']} {r['corner']} {part}: {secs:.0f} s "
                f"({time.monotonic() - t0:.0f} s)")
    # the order of the jobs, not of their ends: the same file from every run
    return {key: out[key] for key in dict.fromkeys((n, c) for n, c, *_ in todo)}


# ---- the report ------------------------------------------------------------------

def ps(v: float) -> str:
    return f"{v * 1e12:.1f}"


def rate_text(r: dict, cell) -> str:
    unit = "GHz toggle" if cell.sequential == "dff" else "Gb/s"
    if r["rate"] == 0:     # the output stays below the floor (or does not follow) at the lowest rate
        return f"none: fails at {r['fails_at'] / 1e9:g} {unit}, the lowest tried"
    return f"{'>= ' if not r['bounded'] else ''}{r['rate'] / 1e9:.2f} {unit}"


def critical(res: dict, fo: int) -> dict:
    """The slowest arc (mean of rise and fall) at fan-out `fo`."""
    return max((d for d in res["delays"] if d["fo"] == fo), key=lambda d: d["mean"])


def conditions(results: dict) -> list[str]:
    out = ["## Bench conditions", "",
           "| corner | VDD (V) | temperature (C) | MOS models | rppd | IREF into jlc_cml_bias | "
           "driver output at the cell's pins: single-ended swing (mV) | 20-80 % differential transition (ps) |",
           "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        mos, vdd, temp = corner_of(c)
        ds_ = [d for (n, cc), r in results.items() if cc == c for d in r.get("delays", [])]
        sw = [d["in_swing"] for d in ds_]
        sl = [d["in_slew"] for d in ds_]
        out.append(f"| {c} | {vdd:g} | {temp:g} | {mos} | {rc(c)[1]} | {benches.IREF * 1e6:g} uA | "
                   f"{min(sw) * 1e3:.0f} - {max(sw) * 1e3:.0f} | {ps(min(sl))} - {ps(max(sl))} |")
    out += ["",
            f"- Every input pair of the cell under test comes from a jlc_cml_buf driver, itself driven by an "
            f"ideal differential source of {benches.DRIVE_SWING * 1e3:g} mV single-ended swing (below VDD) with "
            f"{benches.DRIVE_EDGE * 1e12:g} ps edges (1010 patterns: edges of min({benches.DRIVE_EDGE * 1e12:g} ps, "
            "bit/4)); the drivers set the swing and transition time the cell sees (table above; each arc's own "
            "transition time is in the delay table).",
            f"- Fan-out n: n jlc_cml_buf inputs on each output pair (their outputs unloaded). Maximum rate at "
            f"fan-out {RATE_FO}; in the divider the flip-flop's own D input (QN fed back) is that one load, "
            "with no buffer added.",
            "- Every tail and the whole bench share one jlc_cml_bias; the cell under test has its own VDD "
            "source: its power is VDD x that source's current (tails and loads).",
            "- Delay: the input pair's differential zero crossing at the cell's pins to the output pair's "
            "differential zero crossing, output rising and falling, and their mean. Latch: D -> Q with CK "
            "high (transparent) and CK -> Q (D set while CK is low, Q moves when CK rises); flip-flop: CK -> Q "
            f"(rising CK). Input events {benches.SETTLE * 1e12:g} ps apart.",
            f"- Maximum rate, combinational cells and the latch (D -> Q, CK high): the highest bit rate of a "
            f"1010 pattern on the slowest arc at fan-out 1 at which the output pair crosses once per bit (last "
            f"12 of 24 bits, every interval within 15 % of the bit) with a single-ended swing of at least "
            f"{SHARE:.0%} of the stated swing; log bisection between 1 and 80 Gb/s (7 steps). Flip-flop: "
            f"divide-by-two (QN to D, sine clock through a jlc_cml_buf), the highest clock rate up to which "
            f"Q divides at every rate of {', '.join(f'{f / 1e9:g}' for f in size.TOGGLE_BAND)} GHz "
            f"with at least {SHARE:.0%} of the stated swing, then bisected (7 steps) towards the first failing rate.",
            "- Stated swing: the measured static single-ended swing (output high minus low level) at that "
            "corner, from the operating point with every input at either level (xor2: B high; latch: CK high); "
            "the flip-flop's from a transient (Q written high and low, read after settling), because a "
            "latch in hold has no defined operating point; its tail current per stage and its power too "
            "(their mean over the two settled levels).",
            "- Headroom: benches.headroom, the smallest Vds - Vdsat of a conducting NMOS (Ids above 10 % of "
            "its stage's tail) with the inputs at either level; negative: out of saturation.", ""]
    return out


def netlist_note(schematic: bool) -> str:
    if schematic:
        return ("**Schematic-level draft**: the schematics of every block as written in source, no layout "
                "parasitics. Not the committed report.")
    return ("Measured on the **extracted netlists** of every block (Magic: devices from the drawn "
            "geometry, ground and coupling capacitances, no wire resistance): the cell under test, its "
            "jlc_cml_buf drivers, its jlc_cml_buf fan-out and jlc_cml_bias.")


def liberty_statement() -> list[str]:
    return ["## Liberty", "",
            "No Liberty is written for the CML blocks. A Liberty timing model describes single-ended "
            "rail-to-rail pins switching between VDD and VSS, with delays looked up by input slew and load "
            "capacitance. Every CML signal is a pair around VDD - swing/2 that never reaches VSS; a pin "
            "alone (Z without ZN) carries no logic level, so no 50 % threshold of VDD means anything; the "
            "cells cannot connect to the kit's CMOS cells without a level converter, so an STA run mixing "
            "them would time paths that do not work; the load is a count of CML inputs (fan-out) rather "
            "than a capacitance from routing; and the power is a constant tail current that a switching-"
            "energy table does not express. The figures that a design with these blocks needs (delay per "
            "fan-out, maximum rate, swing, power) are the tables above and the datasheets; the Verilog "
            "models (`jlc cml-views`) carry the function.", ""]


def render(results: dict, schematic: bool) -> str:
    title = "# CML blocks" + (" -- SCHEMATIC-LEVEL (not extracted)" if schematic else "")
    out = [title + " (generated by `jlc cml-report`)", "", netlist_note(schematic), ""]
    out += conditions(results)
    out += ["## Cells", "",
            f"Swing: single-ended, the stated swing of each cell at that corner. Delay: the slowest arc at "
            f"that fan-out, mean of output rise and fall (rise / fall). Every arc is in the next table. "
            f"Max rate \"none\": on that arc the output does not reach {SHARE:.0%} of the stated swing even at "
            f"the lowest rate tried (the swing it reaches there is given; the stated swing is measured with "
            f"every input at one level, an arc holds the other inputs in its own state).", "",
            "| cell | corner | swing (mV) | tail per stage / total (uA) | power (uW) | delay FO1 (ps) | "
            "delay FO2 (ps) | max rate (output swing there, mV) | stack headroom |",
            "|---|---|---|---|---|---|---|---|---|"]
    for n in NAMES[1:]:
        cell = get(n)
        for c in CORNERS:
            r = results[(n, c)]
            d1, d2 = critical(r, 1), critical(r, 2)
            h = r["headroom"]
            out.append(
                f"| jlc_{n} | {c} | {r['swing'] * 1e3:.0f} | {r['tail_per_stage_ua']:.0f} / {r['tail_ua']:.0f} "
                f"({r['stages']} stage{'s' if r['stages'] > 1 else ''}) | {r['power_uw']:.0f} | "
                f"{ps(d1['mean'])} ({ps(d1['rise'])} / {ps(d1['fall'])}) {d1['arc']} | "
                f"{ps(d2['mean'])} ({ps(d2['rise'])} / {ps(d2['fall'])}) {d2['arc']} | "
                f"{rate_text(r['rate'], cell)} ({r['rate']['swing'] * 1e3:.0f}; {r['rate']['pin']}) | "
                f"{h['margin'] * 1e3:+.0f} mV {h['card']} |")
    b = [results[("cml_bias", c)] for c in CORNERS]
    out += ["", "jlc_cml_bias: IREF " + f"{benches.IREF * 1e6:g} uA; " + "; ".join(
        f"{c}: VBN {r['vbn'] * 1e3:.0f} mV, power {r['power_uw']:.0f} uW (VDD x IREF)" for c, r in zip(CORNERS, b)), ""]
    out += target_lines(results)
    out += symmetry(results)
    out += ["## Delay of every arc (ps: rise / fall / mean)", "",
            "| cell | arc | corner | input transition (ps) | FO1 | FO2 |", "|---|---|---|---|---|---|"]
    for n in NAMES[1:]:
        for c in CORNERS:
            r = results[(n, c)]
            for d1 in (d for d in r["delays"] if d["fo"] == 1):
                d2 = next(d for d in r["delays"] if d["fo"] == 2 and d["arc"] == d1["arc"])
                out.append(f"| jlc_{n} | {d1['arc']} | {c} | {ps(d1['in_slew'])} | "
                           f"{ps(d1['rise'])} / {ps(d1['fall'])} / {ps(d1['mean'])} | "
                           f"{ps(d2['rise'])} / {ps(d2['fall'])} / {ps(d2['mean'])} |")
    out += [""] + liberty_statement()
    return "\n".join(out).rstrip() + "\n"


def symmetry(results: dict) -> list[str]:
    """Extracted capacitance and diffusion area of both halves of every differential pin
    pair (corner-free)."""
    out = ["## Symmetry of the differential halves", "",
           "Per half of every differential pin pair in the block's own extracted netlist: the wiring "
           "capacitance (fF, ground and coupling, Magic's C cards) and the MOS diffusion area on it "
           "(um2, the devices' ad/as: the junction capacitance the model adds). The differences are what "
           "routing and device placement leave unmatched.", "",
           "| cell | pair | wiring true (fF) | wiring complement (fF) | difference "
           "| diffusion true (um2) | diffusion complement (um2) | difference |", "|---|---|---|---|---|---|---|---|"]
    rel = lambda a, b: f"{abs(a - b) / max(a, b):.0%}" if max(a, b) > 0 else "-"
    for n in NAMES[1:]:
        for p in results[(n, CORNERS[0])].get("pair_caps", []):
            c, cn, a, an = p["c"] * 1e15, p["cn"] * 1e15, p["a"] * 1e12, p["an"] * 1e12
            out.append(f"| jlc_{n} | {p['pair']} | {c:.2f} | {cn:.2f} | {rel(c, cn)} "
                       f"| {a:.2f} | {an:.2f} | {rel(a, an)} |")
    return out + [""]


def target_lines(results: dict) -> list[str]:
    """The flip-flop's toggle target and every block's swing floor (src/jlc/targets.py)
    against this measurement."""
    dff, tog, sw = get("cml_dff"), tg.target("cml_toggle"), tg.target("cml_swing")
    rows = ["| cell | corner | toggle with Q >= 300 mV (GHz) | target (GHz) | verdict | how | "
            "with an ideal sine clock at the buffer's levels (GHz) |", "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        r = results[("cml_dff", c)]
        rt, ri, ck = r["rate_target"], r["rate_ideal_clock"], r["ideal_clock"]
        rows.append(f"| jlc_cml_dff | {c} | {rt['rate'] / 1e9:.2f} | {tog.limit(c) / 1e9:g} | "
                    f"{'met' if tog.meets(rt['rate'], c) else '**NOT met**'} | {rate_text(rt, dff)}, Q "
                    f"{rt['swing'] * 1e3:.0f} mV there | {ri['rate'] / 1e9:.2f} (Q {ri['swing'] * 1e3:.0f} mV; "
                    f"common mode {ck['cm'] * 1e3:.0f} mV, {ck['swing'] * 1e3:.0f} mV single-ended) |")
    floor = ["| cell | corner | rppd | swing at the floor (mV) | target (mV) | verdict |", "|---|---|---|---|---|---|"]
    for n in NAMES[1:]:
        for c in CORNERS:
            v = results[(n, c)]["swing_floor"]
            floor.append(f"| jlc_{n} | {c} | {FLOOR_RES} | {v * 1e3:.0f} | {sw.limit(c) * 1e3:g} | "
                         f"{'met' if sw.meets(v, c) else '**NOT met**'} |")
    return ["## Targets", "",
            "The divider (jlc_cml_dff, QN fed back to D, clock through a jlc_cml_buf) on the extracted "
            "netlists. The toggle target is read as the sizing reads it: the divider divides at every "
            f"rate up to it with Q at least {size.SWING_MIN * 1e3:g} mV single-ended (the Cells table's "
            f"maximum rate asks {SHARE:.0%} of the stated swing instead). The schematic-level figures of "
            "the same sizes are in reports/cml_sizing.md; the difference is the layout. The ideal-clock "
            "column takes the clock buffer out: what is left is the latches' own limit. Tail per stage "
            "and swing of every block are in the Cells table.", "", *rows, "",
            f"Swing floor: a stage swings its tail current times its load, so the stated swing is also "
            f"measured with rppd at {FLOOR_RES} (the lowest sheet resistance) at each corner's MOS models, "
            "supply and temperature, as the stated swing is measured.", "", *floor, ""]


# ---- datasheets ------------------------------------------------------------------

def kit_pin(kit: dict, pin: str) -> str | None:
    """Our pin's name on the kit cell (the clock is CLK on a flip-flop, GATE on a latch)."""
    pins = set(kit["caps"]) | {a["pin"] for a in kit["arcs"]}
    if pin in pins:
        return pin
    return next((p for p in ("CLK", "GATE") if pin == "CK" and p in pins), None)


def kit_delay_arc(kit: dict, pin: str, when: str) -> dict | None:
    kp = kit_pin(kit, pin)
    timed = [a for a in kit["arcs"] if "cell_rise" in a and a["out"] in ("X", "Q")]
    return ds.kit_arc(timed, {"pin": kp, "when": when}) if kp else None


def kit_load(c: str, fo: int) -> float:
    return fo * lp.cell_data(lp.kit_text(c), KIT_LOAD_CELL)["caps"][KIT_LOAD_PIN]


def kit_slew(slew_s: float) -> float:
    """Our input transition (s) as the kit's index (ns), not below its smallest entry."""
    return max(slew_s * 1e9, lp.SLEWS[0])


def min_pulse(kit_text: str, kit_cell: str, clock: str, slew_ns: float) -> tuple | None:
    """The kit clock pin's min_pulse_width (high, low) in ns at `slew_ns`, None for a side
    its Liberty does not give; None if it gives neither."""
    body, _ = lp.block(kit_text, f"cell ({kit_cell})")
    for pin, pbody in lp.groups(body, "pin"):
        if pin != clock:
            continue
        for _, t in lp.groups(pbody, "timing"):
            if "min_pulse_width" in t:
                sides = [[lp.parse_table(b) for _, b in lp.groups(t, k)]
                         for k in ("rise_constraint", "fall_constraint")]
                if any(sides):
                    return tuple(lp.lookup1(tab[0], slew_ns) if tab else None for tab in sides)
    return None


def pulse_text(clock: str, mpw: tuple, slew: float) -> str:
    hi, lo = mpw
    parts = [f"{v * 1e3:.1f} ps {side}" for v, side in ((hi, "high"), (lo, "low")) if v is not None]
    text = f"{clock} min pulse width {' + '.join(parts)} at slew {slew:.4f} ns"
    if hi is not None and lo is not None:
        return text + f": at most {1 / (hi + lo):.2f} GHz clock"
    return text + f" (the Liberty gives no {'low' if lo is None else 'high'} pulse width)"


def kit_power(kit: dict, cell, c: str, rate_r: dict, slew_ns: float) -> tuple[float, str] | None:
    """The kit cell's power (uW) at our maximum rate from its Liberty: leakage plus, per
    output transition, the output arc's internal energy (mean of rise and fall) and the
    load's C VDD^2 / 2; the flip-flop adds the clock pin's own energy of the falling edge
    (Q does not move then; mean over its states).  Output transitions per second: the bit
    rate of a 1010 pattern, or the divider's clock rate (Q moves at every rising edge)."""
    _, vdd, _ = corner_of(c)
    pin = kit_pin(kit, "CK" if cell.sequential == "dff" else rate_r["pin"].split()[0])
    arc = next((p for p in kit["power"] if p["pin"] == pin and p["out"] in ("X", "Q")), None)
    if arc is None or not rate_r["rate"]:
        return None
    load = kit_load(c, RATE_FO)
    e = (lp.lookup(arc["rise_power"], slew_ns, load) + lp.lookup(arc["fall_power"], slew_ns, load)) / 2
    how = f"leakage + f x (E({pin}->{arc['out']}) {e * 1e3:.2f} fJ + C V^2/2 {load * vdd ** 2 / 2 * 1e3:.2f} fJ"
    if cell.sequential == "dff":
        falls = [lp.lookup1(p["fall_power"], slew_ns) for p in kit["input_power"] if p["pin"] == pin]
        clk = sum(falls) / len(falls)
        e += clk
        how += f" + E({pin} falling, Q still) {clk * 1e3:.2f} fJ"
    e += load * vdd ** 2 / 2
    return kit["leakage"] * 1e-6 + rate_r["rate"] * e * 1e-12 * 1e6, how + ")"


def block_size(name: str) -> tuple[float, float] | None:
    from .layout import NAMES as DRAWN, build
    if name not in DRAWN:
        return None
    b = build(name)
    return b.width, b.height


def pins_table(cell) -> list[str]:
    from .layout import NAMES as DRAWN, build
    from .views import LEF_LAYER
    layer = {p.name: LEF_LAYER[p.layer] for p in build(cell.name).ports} if cell.name in DRAWN else {}
    out = ["## Pins", "", "| pin | direction | layer | meaning |", "|---|---|---|---|"]
    for p in cell.ports:
        if p in cell.inputs or p in cell.outputs:
            d, m = ("input" if p in cell.inputs else "output"), f"differential pair {p}/{p}N, true half"
        elif p[:-1] in cell.inputs or p[:-1] in cell.outputs:
            d, m = ("input" if p[:-1] in cell.inputs else "output"), f"differential pair {p[:-1]}/{p}, complement"
        else:
            d, m = {"VBN": ("input" if cell.name != "cml_bias" else "output", "tail bias from jlc_cml_bias"),
                    "IREF": ("input", "reference current in"), "VDD": ("supply", "power"),
                    "VSS": ("supply", "ground")}[p]
        out.append(f"| {p} | {d} | {layer.get(p, 'not drawn') if layer else 'not drawn'} | {m} |")
    return out + [""]


def page(name: str, results: dict, schematic: bool) -> str:
    cell = get(name)
    kitname = cell.kit_cell
    out = [f"# {cell.full_name}" + (" (SCHEMATIC-LEVEL draft)" if schematic else ""), "", cell.description, "",
           f"Generated by `jlc cml-report`. {netlist_note(schematic)} Bench conditions: reports/cml.md. "
           + (f"Compared with the kit's `{kitname}` (its LEF and its Liberty at each corner)." if kitname else ""), ""]
    if cell.function:
        out += ["| output | function |", "|---|---|"] + [f"| {o} | `{f}` (and {o}N its complement) |"
                                                       for o, f in cell.function.items()] + [""]
    out += pins_table(cell)
    wh = block_size(name)
    out += ["## Size", "", "| | ours | kit |", "|---|---|---|"]
    kw = kit_sizes().get(kitname) if kitname else None
    ours = f"{wh[0]:.2f} x {wh[1]:.2f} um (LEF SIZE {wh[0]:.3f} BY {wh[1]:.3f})" if wh else "not drawn"
    out.append(f"| block | {ours} | {f'{kw[0]:.2f} x {kw[1]:.2f} um' if kw else '-'} |")
    if wh:
        a = wh[0] * wh[1]
        out.append(f"| area um2 | {a:.2f}{ds.mark(a, kw[0] * kw[1] if kw else None)} | "
                   f"{f'{kw[0] * kw[1]:.2f}' if kw else '-'} |")
    out.append("")
    if name == "cml_bias":
        out += ["## Bias", "", "| corner | IREF (uA) | VBN (mV) | power (uW, VDD x IREF) |", "|---|---|---|---|"]
        out += [f"| {c} | {benches.IREF * 1e6:g} | {results[(name, c)]['vbn'] * 1e3:.0f} | "
                f"{results[(name, c)]['power_uw']:.0f} |" for c in CORNERS]
        return "\n".join(out).rstrip() + "\n"
    out += ["## Static", "", "| corner | swing, single-ended (mV) | tail per stage / total (uA) | stack headroom |",
            "|---|---|---|---|"]
    for c in CORNERS:
        r = results[(name, c)]
        h = r["headroom"]
        out.append(f"| {c} | {r['swing'] * 1e3:.0f} | {r['tail_per_stage_ua']:.0f} / {r['tail_ua']:.0f} | "
                   f"{h['margin'] * 1e3:+.0f} mV: {h['card']}, Vds {h['vds']:.3f} V, Vdsat {h['vdsat']:.3f} V |")
    out += ["", "Stack headroom: the tightest conducting NMOS (Vds - Vdsat, inputs at either level); "
            "negative means that device is out of saturation at the stated swing.", ""]
    out += delay_section(name, results)
    out += rate_section(name, results)
    out += power_section(name, results)
    return "\n".join(out).rstrip() + "\n"


def delay_section(name: str, results: dict) -> list[str]:
    cell = get(name)
    out = ["## Delay, ps (50 % crossings; ours: differential zero crossings)", "",
           f"Ours at fan-out n = n jlc_cml_buf inputs, input from a jlc_cml_buf driver. Kit: its Liberty "
           f"at the same corner, input slew = our measured 20-80 % input transition (not below the "
           f"table's {lp.SLEWS[0]} ns), load = n x the input capacitance of {KIT_LOAD_CELL} pin "
           f"{KIT_LOAD_PIN} (the kit's counterpart of one buffer load).", "",
           "| arc | corner | FO | slew ns / load pF | rise ours | rise kit | fall ours | fall kit | mean ours | "
           "mean kit |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        kit = lp.cell_data(lp.kit_text(c), cell.kit_cell)
        for d in results[(name, c)]["delays"]:
            s, load = kit_slew(d["in_slew"]), kit_load(c, d["fo"])
            ka = kit_delay_arc(kit, d["pin"], d["when"])
            kr = lp.lookup(ka["cell_rise"], s, load) * 1e-9 if ka else None
            kf = lp.lookup(ka["cell_fall"], s, load) * 1e-9 if ka else None
            km = (kr + kf) / 2 if ka else None
            k = lambda v: ps(v) if v is not None else "-"
            alias = f" (kit {ka['pin']})" if ka and ka["pin"] != d["pin"] else ""
            out.append(f"| {d['arc']}{alias} | {c} | "
                       f"{d['fo']} | {s:.4f} / {load:.5f} | {ps(d['rise'])}{ds.mark(d['rise'], kr)} | {k(kr)} | "
                       f"{ps(d['fall'])}{ds.mark(d['fall'], kf)} | {k(kf)} | {ps(d['mean'])}{ds.mark(d['mean'], km)} | "
                       f"{k(km)} |")
    return out + [""]


def rate_section(name: str, results: dict) -> list[str]:
    cell = get(name)
    out = ["## Maximum rate", "", "| corner | ours | output swing there (mV) | kit |", "|---|---|---|---|"]
    for c in CORNERS:
        r = results[(name, c)]
        kt = lp.kit_text(c)
        kit = lp.cell_data(kt, cell.kit_cell)
        clock = kit_pin(kit, "CK") if cell.sequential else None
        slew = kit_slew(next((d["in_slew"] for d in r["delays"] if d["pin"] == "CK"), r["delays"][0]["in_slew"]))
        mpw = min_pulse(kt, cell.kit_cell, clock, slew) if clock else None
        kit_txt = pulse_text(clock, mpw, slew) if mpw else "no rate limit in the kit's Liberty"
        out.append(f"| {c} | {rate_text(r['rate'], cell)} ({r['rate']['pin']}) | {r['rate']['swing'] * 1e3:.0f} | "
                   f"{kit_txt} |")
    what = ("divide-by-two, QN fed back to D, every rate up to it divides" if cell.sequential == "dff" else
            "1010 pattern on the slowest data arc" + (" (CK high)" if cell.sequential else ""))
    kit_note = (" The kit's figure bounds a clock, not a data rate; the kit's cell would also need its own "
                "delay and setup time within the period." if cell.sequential else "")
    target = ""
    if cell.sequential == "dff":     # the specification's toggle target asks Q >= 300 mV, not 80 % of the swing
        target = " With Q at least {:g} mV instead (the specification's target criterion): {}.".format(
            size.SWING_MIN * 1e3, ", ".join(f"{rate_text(results[(name, c)]['rate_target'], cell)} at {c}"
                                            for c in CORNERS))
    return out + ["", f"Ours: {what}, fan-out {RATE_FO}, output swing at least {SHARE:.0%} of the stated "
                      f"swing (reports/cml.md).{target}{kit_note}", ""]


def power_section(name: str, results: dict) -> list[str]:
    cell = get(name)
    out = ["## Power, uW", "", "| corner | ours (static, VDD x I) | kit at our maximum rate | how (kit) |",
           "|---|---|---|---|"]
    for c in CORNERS:
        r = results[(name, c)]
        kit = lp.cell_data(lp.kit_text(c), cell.kit_cell)
        d = next((d for d in r["delays"] if d["fo"] == RATE_FO and
                  (d["pin"] == "CK" if cell.sequential == "dff" else d["arc"] == r["rate"]["pin"])), r["delays"][0])
        kp = kit_power(kit, cell, c, r["rate"], kit_slew(d["in_slew"]))
        out.append(f"| {c} | {r['power_uw']:.0f}{ds.mark(r['power_uw'], kp[0] if kp else None)} | "
                   f"{f'{kp[0]:.1f}' if kp else '-'} | {kp[1] if kp else 'no rate: ours has no maximum rate here'} |")
    return out + ["", "Ours: the cell's own supply current at the operating point (the flip-flop: settled, as "
                      "its swing) (CML steers a constant "
                      "tail current: the same at any rate). Kit: its Liberty leakage plus dynamic energy at "
                      "the same rate, internal energies at our input transition and the fan-out-1 load "
                      "above (the complement output Q_N of a kit flip-flop is not counted).", ""]


# ---- the command -----------------------------------------------------------------

RESULTS = paths.REPORTS / "cml.json"


def results_path(schematic: bool) -> Path:
    """The measured results the report is rendered from: reports/cml.json, committed beside
    the report (a schematic-level draft keeps its own under build/)."""
    return paths.BUILD / "cml" / "report" / "results_schematic.json" if schematic else RESULTS


def netlist_hash(lib: str) -> str:
    """sha256 of the bench library (every block's netlist as simulated, ammeters included)."""
    return hashlib.sha256(lib.encode()).hexdigest()


def save(results: dict, lib: str, schematic: bool) -> Path:
    data = {"schematic": schematic, "netlists_sha256": netlist_hash(lib), "results": list(results.values())}
    return write_atomic(results_path(schematic), json.dumps(data, indent=1, sort_keys=True) + "\n")


def load(path: Path = RESULTS) -> tuple[dict, dict]:
    """(the file's header: schematic, netlists_sha256; (cell, corner) -> results)."""
    data = json.loads(path.read_text())
    return ({k: v for k, v in data.items() if k != "results"},
            {(r["cell"], r["corner"]): r for r in data["results"]})


def run(schematic: bool = False, jobs: int | None = None, draw: bool = True, log=print) -> dict:
    lib = library(schematic, draw)
    res = measure_all(lib, schematic, jobs, log)
    log(f"wrote {save(res, lib, schematic).relative_to(paths.ROOT)}")
    return res


def write(results: dict, schematic: bool) -> list[Path]:
    out = [write_atomic(REPORT, render(results, schematic))]
    out += [write_atomic(DS_DIR / f"jlc_{n}.md", page(n, results, schematic)) for n in NAMES]
    return out
