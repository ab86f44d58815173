"""`jlc bench`: the characterizer's cost per timing table beside a plain-batch floor.

Ours: `liberty.characterize` of each of CELLS at CORNER, in a run folder of its own (the
pre-driver calibrated there first, its cost counted), everything the Liberty needs of the
cell: every arc's tables at their index slews, pin capacitance, internal energy, leakage.
The floor: the same timing tables from the least a characterizer can do, one ngspice batch
process per arc and input edge: a linear ramp at the pin (its 20-80 % the index slew), the
load and the ramp changed by `alter` over the 49 points, the largest step a tenth of the
faster edge, delay and transition by `meas`; no pre-driver, no energy, no capacitance, no
re-tuning.  Both run one ngspice at a time, one thread each; core-seconds are the CPU time
of this process and its children (user + system), so the figure does not depend on what
else the machine runs (the time each costs, not the wall clock).

A timing table is one of cell_rise, cell_fall, rise_transition, fall_transition of one arc.
"""
import resource
import shutil
import time
from pathlib import Path

from .. import cells, paths, spec
from ..cells.base import Cell
from ..flow import ngspice
from . import liberty, waveform
from .function import header, pex_netlist

CELLS = ("inv_1", "nand2_1", "a21oi_1", "clkbuf_4")
REPORT = paths.REPORTS / "bench.md"
CORNER = "typ_1p20V_25C"
CHARLIB = (11.0, 15.0)        # core-s per 7x7 table measured for CharLib 1.0.0 here (README)


def cpu() -> float:
    """Core-seconds so far of this process and the children it waited for."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def floor_deck(cell: Cell, arc: liberty.Arc, in_rise: bool) -> str:
    head, vdd = header(pex_netlist(cell), CORNER)
    loads = spec.cell_loads(cell.name)
    v0, v1 = (0, vdd) if in_rise else (vdd, 0)
    span = (spec.threshold("slew_upper") - spec.threshold("slew_lower")) / 100
    nets = {arc.pin: "pin"} | {n: f"s_{n}" for n in arc.side} | {o: f"o_{o}" for o in cell.outputs}
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VPIN pin 0 PWL(0 {v0} 0.1n {v0} 0.2n {v1})"]
    lines += [f"VS_{n} s_{n} 0 {vdd * v}" for n, v in arc.side.items()]
    lines += [f"CL_{o} o_{o} 0 1f" for o in cell.outputs]
    lines.append(f"XDUT {' '.join(nets.get(p.name, p.name) for p in cell.pins)} {cell.full_name}")
    ie, oe = ("rise" if in_rise else "fall"), ("rise" if arc.out_rise(in_rise) else "fall")
    mid, lo, hi = (vdd * spec.threshold(k) / 100 for k in ("delay", "slew_lower", "slew_upper"))
    out = f"v(o_{arc.out})"
    lines += [".control", "set noaskquit"]
    for i, s in enumerate(liberty.SLEWS):
        ramp = s * 1e-9 / span                      # 0-100 % of a ramp whose 20-80 % is s
        for j, c in enumerate(loads):
            o = 1e4 * c * 1e-12 / spec.drive(cell.name) + 10e-12
            t_end = 0.1e-9 + ramp + 3 * o + 0.2e-9
            lines += [f"alter @VPIN[pwl] = [ 0 {v0} 0.1n {v0} {0.1e-9 + ramp:.4e} {v1} ]",
                      f"alter cl_{arc.out.lower()} = {c * 1e-12:.4e}",
                      f"tran {min(s * 1e-9, o) / 10:.3e} {t_end:.3e}",
                      f"meas tran d trig v(pin) val={mid} {ie}=1 targ {out} val={mid} {oe}=1",
                      f"meas tran t1 when {out}={lo} {oe}=1", f"meas tran t2 when {out}={hi} {oe}=1",
                      f"echo JLC_FLOOR {i} {j} $&d $&t1 $&t2"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def floor(cell: Cell, work: Path) -> tuple[int, int]:
    """(tables, points measured) of the plain-batch floor for every arc of the cell."""
    tables = points = 0
    for k, a in enumerate(liberty.arcs(cell)):
        for r in (True, False):
            text = ngspice.simulate_text(cell.full_name, floor_deck(cell, a, r), work, f"floor_{k}_{int(r)}")
            points += text.count("\nJLC_FLOOR") + text.startswith("JLC_FLOOR")
        tables += 4
    return tables, points


def run(log=print) -> dict:
    """Ours and the floor on CELLS at CORNER; core-seconds per timing table of each."""
    work = paths.BUILD / "bench"
    shutil.rmtree(work, ignore_errors=True)
    res = {"cells": list(CELLS), "corner": CORNER}
    t0, c0 = time.monotonic(), cpu()
    # the pre-driver calibration, as `jlc char` makes it once per corner (in its own folder)
    waveform.sweep(CORNER, True, work / "waveform")
    waveform.sweep(CORNER, False, work / "waveform")
    ours_tables = 0
    for n in CELLS:
        cell = cells.get(n)
        c1 = cpu()
        r = liberty.characterize(cell, CORNER, work / "ours" / cell.full_name)
        t = 4 * len(r.get("arcs", []))
        ours_tables += t
        log(f"ours  {cell.full_name}: {t} tables, {cpu() - c1:.1f} core-s")
    res["ours"] = {"tables": ours_tables, "core_s": cpu() - c0, "wall_s": time.monotonic() - t0}
    t0, c0 = time.monotonic(), cpu()
    floor_tables = 0
    for n in CELLS:
        cell = cells.get(n)
        c1 = cpu()
        t, pts = floor(cell, work / "floor" / cell.full_name)
        if pts != t // 4 * 2 * len(liberty.SLEWS) * len(spec.cell_loads(cell.name)):
            raise RuntimeError(f"floor deck of {cell.full_name}: {pts} points measured")
        floor_tables += t
        log(f"floor {cell.full_name}: {t} tables, {cpu() - c1:.1f} core-s")
    res["floor"] = {"tables": floor_tables, "core_s": cpu() - c0, "wall_s": time.monotonic() - t0}
    for k in ("ours", "floor"):
        res[k]["per_table"] = res[k]["core_s"] / res[k]["tables"]
    res["ratio"] = res["ours"]["per_table"] / res["floor"]["per_table"]
    return res


RUNS = 3                  # default: the figure is the median over this many runs (a VM's CPU time moves 10-20 %)


def repeated(runs: int = RUNS, log=print) -> dict:
    """`run` `runs` times: the run whose ours-per-table is the median, with every run's figures."""
    if runs < 1:
        raise ValueError("jlc bench: at least one run")
    all_runs = []
    for k in range(runs):
        log(f"run {k + 1} of {runs}")
        all_runs.append(run(log))
    med = sorted(all_runs, key=lambda r: r["ours"]["per_table"])[runs // 2]
    return med | {"runs": [{"ours": r["ours"]["per_table"], "floor": r["floor"]["per_table"]} for r in all_runs]}


def summary(res: dict) -> str:
    o, f = res["ours"], res["floor"]
    return (f"jlc bench ({', '.join('jlc_' + c for c in res['cells'])} at {res['corner']}):\n"
            f"  ours : {o['tables']} timing tables in {o['core_s']:.1f} core-s = {o['per_table']:.2f} core-s per table "
            f"(with pin capacitance, energy and leakage)\n"
            f"  floor: {f['tables']} timing tables in {f['core_s']:.1f} core-s = {f['per_table']:.2f} core-s per table "
            f"(plain batch, ramp input, delay and transition only)\n"
            f"  ours / floor: {res['ratio']:.2f}x; CharLib's {CHARLIB[0]:g}-{CHARLIB[1]:g} core-s per table is "
            f"{CHARLIB[0] / o['per_table']:.0f}-{CHARLIB[1] / o['per_table']:.0f}x ours")


def render(res: dict, command: str, commit: str, host: str) -> str:
    """reports/bench.md: the figures of one `jlc bench` run, naming it."""
    o, f = res["ours"], res["floor"]
    return "\n".join([
        "# Characterization cost (generated by `jlc bench`)", "",
        f"Run: `{command}` at commit {commit}, {host}.  Cells: {', '.join('jlc_' + c for c in res['cells'])} "
        f"at {res['corner']}.", "Core-seconds: CPU time (user + system) of the process and its ngspice "
        "runs, one at a time, one thread each.  A timing table: one of cell_rise, cell_fall, "
        "rise_transition, fall_transition of one arc.", "",
        "| run | timing tables | core-s | core-s per table | what it measures |", "|---|---|---|---|---|",
        f"| ours (`jlc char`) | {o['tables']} | {o['core_s']:.1f} | {o['per_table']:.2f} | every table point at "
        "its index slew from the pre-driver, pin capacitance, internal energy, leakage, pre-driver calibration |",
        f"| plain-batch floor | {f['tables']} | {f['core_s']:.1f} | {f['per_table']:.2f} | a linear ramp at the "
        "pin, delay and transition only |", "",
        f"The row is the median of {len(res.get('runs', [1]))} run(s) by ours (core-s per table, ours / floor: "
        + ", ".join(f"{r['ours']:.2f} / {r['floor']:.2f}" for r in res.get("runs", [])) + ").", "",
        f"Ours / floor: {res['ratio']:.2f}x.  CharLib 1.0.0 took {CHARLIB[0]:g}-{CHARLIB[1]:g} core-s per 7x7 "
        f"table on this machine kind: {CHARLIB[0] / o['per_table']:.0f}-{CHARLIB[1] / o['per_table']:.0f}x ours.",
        ""])
