"""A fine-step reference for Liberty table points, written apart from the characterizer
(char/liberty.py): the numerics of the Liberty against a simulation that takes no shortcut.

The characterizer writes its cells flat with parallel fingers merged, and lets ngspice's
error control choose the steps under a largest step of a tenth of the slower edge.  This
bench shares none of that code: it includes the extracted netlists as Magic wrote them
(every finger its own device, the cells as subcircuits), takes ngspice's default error
control under a FIXED largest step (STEP), writes the waveforms out and measures them in
Python (crossings and the trapezoid rule), over a longer span.  What it shares is what the
Liberty is defined by: the input edge comes from m copies of our extracted jlc_inv_4 with a
capacitor on their output, tuned (its own secant search, at most TUNE_RUNS runs) until the
pin's 20-80 % slew is within SLEW_AIM of the index slew, as the Liberty header states; m is
the characterization's own for that table where the report is made (char_copies: at the
fastest slews the driver's size moves the result), the fewest that suffice elsewhere.

Per point and input edge: the pin's slew, delay (50 % to 50 %) and output transition
(20-80 %), and the charge from VDD; a point's internal energy is the cycle's (both edges)
charge times VDD less the load's C VDD^2, halved (the Liberty's split).  Cells that draw
charge through a pass input are left out of the energy comparison (their Liberty energy
adds that charge; this bench does not model it).
"""
import math
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, paths, spec
from ..cells import get
from ..cells.base import Cell
from ..flow import ngspice

PRE = "jlc_inv_4"
# s: the fixed largest step, a fortieth of the faster edge (the output's guessed as 10 kOhm
# over the drive into the load), between STEP_MIN and STEP_MAX; the report runs every point
# at half of it too and states the largest difference
STEP_MIN, STEP_MAX = 0.5e-12, 5e-12
T_EDGE = 0.2e-9           # s: the pre-driver's input steps here
SLEW_AIM = 0.01           # the pin's slew within 1 % of its index
TUNE_RUNS = 8             # runs of the capacitor search, at most
COPIES_MAX = 256


def _pex(cell_name: str) -> Path:
    return paths.cell_dir(cell_name) / f"{cell_name}.pex.spice"


def _read(path: Path) -> list[list[float]]:
    """wrdata rows: time, then each vector after its own time column.  Every row as wide
    as the first and that an even count (time, value pairs); a line that is not is an error
    naming the file and line (waveform.read_wrdata)."""
    from .waveform import read_wrdata
    raw = read_wrdata(path)
    if len(raw[0]) % 2:
        raise JlcError(path.name, f"{path}:1: {len(raw[0])} columns, not time and value pairs")
    rows = [[v[0]] + v[1::2] for v in raw]
    if len(rows) < 10:
        raise JlcError(path.name, f"{len(rows)} waveform rows in {path}")
    return rows


def crossing(rows, col: int, level: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` the column crosses `level` in the given direction."""
    for a, b in zip(rows, rows[1:]):
        if b[0] <= after:
            continue
        v0, v1 = a[col], b[col]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return a[0] + (level - v0) / (v1 - v0) * (b[0] - a[0])
    raise JlcError("finestep", f"column {col} never crosses {level:.3f} {'rising' if rising else 'falling'}")


def integral(rows, col: int) -> float:
    return sum((b[0] - a[0]) * (a[col] + b[col]) / 2 for a, b in zip(rows, rows[1:]))


@dataclass
class Edge:
    slew: float           # ns at the pin, 20-80 %
    delay: float          # ns
    transition: float     # ns, 20-80 % at the output
    q_vdd: float          # C drawn from VDD (positive: into the cell)
    cap: float            # F on the pre-driver's output
    copies: int


def fixed_step(slew: float, rc: float) -> float:
    return min(max(min(slew, rc + 10e-12) / 40, STEP_MIN), STEP_MAX)


def _deck(cell: Cell, pin: str, side: dict, out: str, in_rise: bool, corner: str, copies: int,
          cpre: float, load_pf: float, t_end: float, step: float, data: Path) -> str:
    mos, vdd, temp = ngspice.corner(corner)
    v0, v1 = (vdd, 0.0) if in_rise else (0.0, vdd)          # the pre-driver inverts
    nets = {pin: "pin"} | {n: f"side_{n}" for n in side} | {out: "out"}
    lines = ["* fine-step reference", f".lib cornerMOSlv.lib {mos}",
             f".include {_pex(PRE).resolve()}"]
    if cell.full_name != PRE:
        lines.append(f".include {_pex(cell.full_name).resolve()}")
    lines += [f".temp {temp}", ".option noinit",
              f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VPD pvdd 0 {vdd}", "VPS pvss 0 0",
              f"VIN in 0 PWL(0 {v0} {T_EDGE} {v0} {T_EDGE + 20e-12} {v1})",
              f"XPRE in drv pvdd pvss {PRE} m={copies}", f"CPRE drv 0 {cpre:.6e}", "VPIN drv pin 0"]
    lines += [f"VS_{n} side_{n} 0 {vdd * v}" for n, v in side.items()]
    for o in cell.outputs:
        if o != out:
            nets[o] = f"other_{o}"
        lines.append(f"CL_{o} {nets[o]} 0 {load_pf * 1e-12:.6e}")
    lines.append(f"XDUT {' '.join(nets.get(p.name, p.name) for p in cell.pins)} {cell.full_name}")
    lines += [".control", "set noaskquit", f"tran {step:.4e} {t_end:.4e}",
              f"wrdata {data.resolve()} v(pin) v(out) i(VDD)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(cell, pin, side, out, in_rise, corner, copies, cpre, load_pf, t_end, step, work: Path, tag: str):
    _, vdd, _ = ngspice.corner(corner)
    data = work / f"{tag}.txt"
    ngspice.simulate_text(cell.full_name, _deck(cell, pin, side, out, in_rise, corner, copies, cpre, load_pf,
                                                t_end, step, data), work, tag)
    rows = _read(data)
    lo, mid, hi = (vdd * spec.threshold(k) / 100 for k in ("slew_lower", "delay", "slew_upper"))
    slew = abs(crossing(rows, 1, hi, in_rise) - crossing(rows, 1, lo, in_rise))
    return rows, slew, (lo, mid, hi)


def edge(cell: Cell, pin: str, side: dict, out: str, in_rise: bool, corner: str, slew_ns: float,
         load_pf: float, work: Path, step: float | None = None, copies: int = 1) -> Edge:
    """One input edge at one point, the pin's slew tuned to `slew_ns`; `copies`: the fewest
    pre-driver copies to start from (doubled until the pin alone is faster than wanted)."""
    work.mkdir(parents=True, exist_ok=True)
    want = slew_ns * 1e-9
    # the pin's edge is over after a few slews: the search runs that far only, at a step that
    # follows the edge
    span = T_EDGE + 4 * want + 0.2e-9
    tune_step = max(want / 50, 0.2e-12)
    # enough copies that the pin alone is faster than wanted
    while True:
        _, s, _ = _run(cell, pin, side, out, in_rise, corner, copies, 1e-18, load_pf, span, tune_step, work, "tune")
        if s < want or copies >= COPIES_MAX:
            break
        copies *= 2
    if s >= want:
        raise JlcError(cell.full_name, f"{pin}: {COPIES_MAX} pre-driver copies give {s * 1e9:.4f} ns, "
                                       f"not {slew_ns} ns")
    # secant search on the capacitor (the slew is near linear in it)
    pts = [(1e-18, s)]
    c = 1e-18 + copies * 4e-15 * max(want - s, 0) / 20e-12
    for _ in range(TUNE_RUNS):
        _, s, _ = _run(cell, pin, side, out, in_rise, corner, copies, c, load_pf, span, tune_step, work, "tune")
        pts.append((c, s))
        if abs(s / want - 1) <= SLEW_AIM / 2:
            break
        (c0, s0), (c1, s1) = pts[-2], pts[-1]
        c = max(c1 + (want - s1) * (c1 - c0) / (s1 - s0), 1e-18) if s1 != s0 else 2 * c1
    # the whole span: the output edge, then the supply current settles (5 R C, R 10 kOhm
    # over the drive: some 3 times the cells' own)
    rc = 1e4 * load_pf * 1e-12 / spec.drive(cell.name)
    t_end = T_EDGE + 5 * want + 5 * rc + 1e-9
    step = step or fixed_step(want, rc)
    rows, s, (lo, mid, hi) = _run(cell, pin, side, out, in_rise, corner, copies, c, load_pf, t_end, step,
                                  work, "edge")
    out_rise = rows[-1][2] > mid
    t_in = crossing(rows, 1, mid, in_rise)
    t_out = crossing(rows, 2, mid, out_rise, after=T_EDGE)
    tr = abs(crossing(rows, 2, hi, out_rise, after=T_EDGE) - crossing(rows, 2, lo, out_rise, after=T_EDGE))
    return Edge(s * 1e9, (t_out - t_in) * 1e9, tr * 1e9, -integral(rows, 3), c, copies)


def energy(rise: Edge, fall: Edge, load_pf: float, corner: str) -> float:
    """pJ per output edge: half the cycle's charge from VDD times VDD, less the load's C VDD^2."""
    _, vdd, _ = ngspice.corner(corner)
    return ((rise.q_vdd + fall.q_vdd) * vdd - load_pf * 1e-12 * vdd * vdd) * 1e12 / 2


def relative(value: float, reference: float, floor: float) -> float:
    return (value - reference) / max(abs(reference), floor)


def close(value: float, reference: float, tol: float, floor: float) -> bool:
    """value within tol of the reference (relative, the reference floored at `floor`)."""
    return abs(relative(value, reference, floor)) <= tol and not math.isnan(value)


# ---------------------------------------------------------------- the fixed list and its report

REPORT = paths.ROOT / "reports" / "char_accuracy.md"
# (corner, slew index, load index): the table's corners and middle at typ, its extremes at
# slow and fast; every logic cell's first arc, both input edges.  A fixed list.
POINTS = [("typ_1p20V_25C", i, j) for i, j in ((0, 0), (0, 6), (6, 0), (6, 6), (3, 3))] + \
         [(c, i, j) for c in ("slow_1p08V_125C", "fast_1p32V_m40C") for i, j in ((0, 0), (6, 6))]


def jobs() -> list[tuple[str, str, int, int]]:
    """Every cell with a timing arc, at every point of POINTS."""
    from .. import cells
    from .liberty import arcs
    return [(n, c, i, j) for n in cells.NAMES if get(n).kind == "logic" and arcs(get(n)) for c, i, j in POINTS]


def char_copies(cell: Cell, corner: str, pin: str, out: str, rise: bool) -> int:
    """The pre-driver copies the characterization ran a table with (its results in the build
    folder, `jlc char`): the input waveform's one free parameter besides its slew.  At the
    fastest slews it matters: jlc_inv_4's transition at slew index 0, load index 0 reads
    0.00960 / 0.00914 / 0.00894 ns from 2 / 4 / 8 copies (typ)."""
    import json
    path = paths.BUILD / "char" / corner / f"{cell.full_name}.json"
    if not path.exists():
        raise JlcError(cell.full_name, f"no characterization results at {path}: run `jlc char {corner}` first")
    edge = "r" if rise else "f"
    hit = [n for k, n in json.loads(path.read_text())["copies"].items()
           if k.startswith(f"{pin}_{out}_") and k.endswith(f"_{edge}_{corner}")]
    if not hit:
        raise JlcError(cell.full_name, f"no table {pin}->{out} {edge} at {corner} in {path}")
    return hit[0]


def measure(job: tuple[str, str, int, int], same_driver: bool = True, root: Path | None = None) -> dict:
    """Both input edges of the cell's first arc at one point: {rise: Edge, fall: Edge}.
    `same_driver`: as many pre-driver copies as the characterization took for that table
    (char_copies), else the fewest that make the pin alone faster than wanted.  `root`: the
    run folders' parent (default build/finestep)."""
    from .liberty import arcs          # the arc list (pin, side, output): what, not how
    name, corner, i, j = job
    cell = get(name)
    a = arcs(cell)[0]
    slew, load = spec.slews()[i], spec.cell_loads(cell.name)[j]
    work = (root or paths.BUILD / "finestep") / cell.full_name / f"{corner}_{i}{j}"
    copies = {r: char_copies(cell, corner, a.pin, a.out, r == "rise") if same_driver else 1 for r in ("rise", "fall")}
    res = {r: edge(cell, a.pin, a.side, a.out, r == "rise", corner, slew, load, work / r, copies=copies[r])
           for r in ("rise", "fall")}
    return {"job": list(job), "pin": a.pin, "out": a.out, "when": a.when,
            **{r: e.__dict__ for r, e in res.items()}}


BASE = "89fae4b"          # the commit whose Liberty came from the characterizer before this one


def liberty_values(lib: str, name: str, corner: str, i: int, j: int) -> dict:
    """{(quantity, input edge): value} of the first arc at point (i, j) in Liberty text."""
    from . import libcheck
    from .liberty import arcs
    from ..views import libparse
    cell = get(name)
    a = arcs(cell)[0]
    g = libcheck.find_group(lib, cell, a)
    if g is None:
        raise JlcError(cell.full_name, f"no timing group {a.pin} -> {a.out} in the Liberty at {corner}")
    out = {}
    for r in ("rise", "fall"):
        key = "rise" if a.out_rise(r == "rise") else "fall"
        out["delay", r] = g["tables"][f"cell_{key}"][i][j]
        out["transition", r] = g["tables"][f"{key}_transition"][i][j]
    data = libparse.cell_data(lib, cell.full_name)
    several = sum(1 for b in arcs(cell) if b.pin == a.pin and b.out == a.out) > 1
    pw = [p for p in data["power"] if p["out"] == a.out and p["pin"] == a.pin and (not several or p["when"] == a.when)]
    if not pw:
        raise JlcError(cell.full_name, f"no internal_power {a.pin} -> {a.out} in the Liberty at {corner}")
    out["energy", "cycle/2"] = pw[0]["rise_power"][2][i][j]
    return out


def reference_values(res: dict) -> dict:
    name, corner, i, j = res["job"]
    load = spec.cell_loads(name)[j]
    rise, fall = Edge(**res["rise"]), Edge(**res["fall"])
    out = {}
    for r, e in (("rise", rise), ("fall", fall)):
        out["delay", r], out["transition", r] = e.delay, e.transition
    if not get(name).pass_pins:
        out["energy", "cycle/2"] = energy(rise, fall, load, corner)
    return out


def render(results: list[dict], before: dict[str, str], now: dict[str, str], command: str, commit: str) -> str:
    """The report: every point of the fixed list, the Liberty before (BASE) and now against the
    reference; deviations relative to the reference (floors: 1 ps, 1e-4 pJ)."""
    lines = ["# Characterization numerics against a fine-step reference", "",
             f"Made by `{command}` at commit {commit}.  The reference (src/jlc/char/finestep.py) shares no",
             "code with the characterizer: every finger its own device, the cells as subcircuits, a fixed",
             f"largest step (a fortieth of the faster edge, {STEP_MIN * 1e12:g}-{STEP_MAX * 1e12:g} ps) with ngspice's default error",
             "control, waveforms measured in Python; the same pre-driver (as many copies of jlc_inv_4 as",
             "the characterization took for the table, and a capacitor tuned until the pin's slew is",
             f"within {SLEW_AIM:.0%} of its index).  'before': the Liberty at {BASE},",
             "from the characterizer that stepped at a tenth of the faster edge over the whole span with",
             "ngspice's default charge tolerance; 'now': the committed Liberty.  Energy: half the cycle's,",
             "as the Liberty writes it (cells that draw charge through a pass input left out).", ""]
    worst = {"before": {}, "now": {}}
    rows = []
    for res in sorted(results, key=lambda r: (r["job"][0], r["job"][1], r["job"][2], r["job"][3])):
        name, corner, i, j = res["job"]
        ref = reference_values(res)
        b = liberty_values(before[corner], name, corner, i, j)
        n = liberty_values(now[corner], name, corner, i, j)
        for (q, e), v in ref.items():
            floor = 1e-3 if q != "energy" else 1e-4
            db, dn = relative(b[q, e], v, floor), relative(n[q, e], v, floor)
            for k, d in (("before", db), ("now", dn)):
                if abs(d) > abs(worst[k].get(q, (0.0,))[0]):
                    worst[k][q] = (d, f"jlc_{name} {corner} ({i},{j}) {e}")
            rows.append(f"| jlc_{name} | {corner} | {i},{j} | {q} | {e} | {b[q, e]:.5f} | {n[q, e]:.5f} | "
                        f"{v:.5f} | {db:+.2%} | {dn:+.2%} |")
    lines += ["## Largest deviation from the reference", "", "| quantity | before | now |", "|---|---|---|"]
    for q in ("delay", "transition", "energy"):
        cell = lambda k: (f"{worst[k][q][0]:+.2%} ({worst[k][q][1]})" if q in worst[k] else "-")
        lines.append(f"| {q} | {cell('before')} | {cell('now')} |")
    lines += ["", "## Every point", "",
              "| cell | corner | slew, load index | quantity | input edge | before | now | reference | before - ref | now - ref |",
              "|---|---|---|---|---|---|---|---|---|---|", *rows, ""]
    return "\n".join(lines)
