"""Duty-cycle distortion of a clock-buffer chain, ours (extracted) beside the kit's buf_N.

A chain: an ideal 50 % clock (EDGE rise and fall) -> the kit's sg13g2_inv_4 schematic, which
shapes the edge -> STAGES copies of the buffer under test -> one more copy as the last
stage's load, so that all STAGES see the same load; every stage output (the extra copy's
too) carries a wire capacitor of WIRE[load] x the drive.  Ours run their extracted netlists,
written flat with each set of parallel fingers as one device of m = their count
(char/flatnet.py: the same circuit, fewer model evaluations per time step); the kit's
buffers their schematic netlists (the kit ships no extracted one).

Duty cycle: the time above 50 % VDD over one whole period, at the chain's input (after the
shaping inverter) and at the last stage's output, over each of the MEASURED cycles after
the settling ones; DCD = (high time out - high time in) / period, signed, their mean.
A window of one period needs no alignment with the edges: in the periodic steady state it
gives the duty cycle wherever it starts.  The chain has settled when its output crossed
50 % before the measured cycles (its latency is over) and the measured cycles agree within
SETTLED; else the settling (WARM cycles at F_NOM) is doubled, at most SETTLE_TRIES tries.  A
chain whose output never crosses has lost the clock: it reads about -50 % or +50 %.
One ngspice run holds every try up to its own length: a run of more settling cycles is the
shorter one continued, sample for sample (window), so a try is a window of a run, and a
run is made only where no run made so far reaches that try.  At F_NOM the first run is
FIRST settling cycles long; the run at half the step starts at the try the step settled at.
The step is fixed (STEP, tmax of the run) and every run a fixed count of cycles; the DCD
at STEP / 2 must agree within STEP_AGREE, else the step is halved (at most STEP_HALVINGS
times) and the report names the step its figure was run at.

Highest passing rate.  A chain passes at a frequency f when, over the MEASURED cycles, its
last output crosses 50 % VDD twice per cycle, falls below SWING x VDD in every low half
cycle and rises above (1 - SWING) x VDD in every high one (each half cycle that ends in
them), and its |DCD| in each measured cycle stays below RATE_DCD of the period (the cycles
settled, as above).  The rate is found
by doubling from F_NOM (at most DOUBLINGS times) up to a failing rate, or halving down to a
passing one where F_NOM fails, then BISECTIONS halvings of that bracket: counts, never
seconds; the figure is the bracket's passing end.  Every rate is run once, at STEP (F_NOM:
the DCD's run); the first run at a rate is as many settling doublings long as the nearest
lower rate needed (first_try); and a try whose output stays at one level from the window
of the try before it on has lost the clock there, and fails without the longer tries (stuck).
STEP at every rate, below F_NOM too: a step of the same fraction of the period there
(1.27 ps at 0.789 GHz) moved the DCD of the kit buf_2 chain (heavy, slow) by 0.0002 of the period, within
STEP_AGREE, but across RATE_DCD (0.09996 where 1, 0.5 and 0.25 ps give 0.10003, 0.10012,
0.10016): a verdict that near its limit needs the step the figures were found at.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, cells, paths, spec
from ..flow import ngspice
from . import flatnet
from .function import header, pex_netlist

STAGES = 8
F_NOM = 1e9                  # Hz: the rate the DCD is stated at
EDGE = 20e-12                # s: the ideal clock's rise and fall, 0-100 %
STEP = 1e-12                 # s: the transient's fixed maximum step
WARM, MEASURED = 1, 2        # cycles at F_NOM: settling (at least), measured; the run ends with them
WIRE = {"light": 0.0, "nominal": 5e-15, "heavy": 20e-15}    # F per unit of drive, each stage
SWING = 0.10                 # a half cycle must reach within 10 % of its rail
RATE_DCD = 0.10              # |DCD| below 10 % of the period
DOUBLINGS, BISECTIONS = 5, 6
SETTLED = 1e-4               # the measured cycles' DCD agree within 0.01 % of the period
SETTLE_TRIES = 5             # settling WARM, 2 WARM, 4 WARM ... cycles, until they do
FIRST = 2 * WARM             # at F_NOM the first run holds the settlings up to this one
STEP_AGREE = 5e-4            # DCD at a step and at half of it agree within 0.05 % of the period
STEP_HALVINGS = 3            # else the step is halved, at most this many times
KIT_SPICE = flatnet.KIT_SPICE
SHAPER = "sg13g2_inv_4"      # .subckt sg13g2_inv_4 Y A VDD VSS


@dataclass(frozen=True)
class Chain:
    name: str                # subcircuit
    order: tuple             # its pin order
    netlist: Path            # where the subcircuit is defined
    drive: int


@dataclass
class Run:
    freq: float
    duty_in: list            # per measured cycle, fraction of the period
    duty_out: list
    swing_ok: bool           # every half cycle of the output reached its rail band
    half_cycles: int         # output half cycles that ended in the measured cycles
    cycles: int = WARM       # settling cycles before the measured ones
    toggled: bool = True     # the output crossed 50 % before the measured cycles (the chain's
                             # latency is over)
    crossings: int = 4       # the output's 50 % crossings in the written run

    @property
    def dcds(self) -> list:
        return [o - i for i, o in zip(self.duty_in, self.duty_out)]

    @property
    def dcd(self) -> float:
        """(high time out - high time in) / period, signed, over the measured cycles."""
        return sum(self.dcds) / len(self.dcds)

    @property
    def settled(self) -> bool:
        return self.toggled and max(self.dcds) - min(self.dcds) <= SETTLED

    @property
    def lost(self) -> bool:
        """The output never crossed 50 % in the written run: the chain lost the clock."""
        return self.crossings == 0 and self.dcds[0] == self.dcds[-1]

    @property
    def swings(self) -> bool:
        """Settled, and the last output crossed 50 % twice a cycle and reached its rail band in
        every half cycle: rail to rail, whatever its duty cycle."""
        return self.settled and self.swing_ok and self.half_cycles == 2 * MEASURED

    @property
    def passes(self) -> bool:
        return self.swings and all(abs(d) < RATE_DCD for d in self.dcds)


def buffers() -> list[str]:
    """Every clock buffer of the library (whatever drives it holds now)."""
    return [n for n in cells.NAMES if n.startswith("clkbuf_")]


def ours(name: str) -> Chain:
    c = cells.get(name)
    return Chain(c.full_name, tuple(p.name for p in c.pins), pex_netlist(c), spec.drive(c.name))


def kit(name: str) -> Chain:
    """The kit's counterpart of our buffer `name`: its schematic netlist, its pin order."""
    c = cells.get(name)
    head = next((l for l in KIT_SPICE.read_text().splitlines()
                 if l.lower().startswith(f".subckt {c.kit_cell} ")), None)
    if head is None:
        raise JlcError(c.full_name, f"kit cell {c.kit_cell} not in {KIT_SPICE}")
    return Chain(c.kit_cell, tuple(head.split()[2:]), KIT_SPICE, spec.drive(c.name))


def warm(freq: float) -> int:
    """Settling cycles: WARM, and above F_NOM as many as fill WARM periods of F_NOM (the
    chain's latency does not shrink with the period)."""
    return max(WARM, math.ceil(WARM * freq / F_NOM - 1e-9))


def wire(chain: Chain, load: str) -> float:
    return WIRE[load] * chain.drive


def tries(freq: float) -> list[int]:
    """The settlings tried at `freq`, in their order: warm(freq) doubled, SETTLE_TRIES of them."""
    return [warm(freq) * 2 ** k for k in range(SETTLE_TRIES)]


def deck(chain: Chain, load: str, corner: str, freq: float, data: Path, step: float, cycles: int,
         merge: bool = True, swap: dict | None = None) -> str:
    """The chain's deck: `cycles` settling cycles, then MEASURED; written from 0 (every
    settling up to `cycles` is a window of it: see window).  Ours are written flat, each
    copy's parallel fingers merged (char/flatnet.py; `merge` False: every finger as Magic
    extracted it); the kit's buffers are instances of its subcircuit.  `swap`: {stage (1 ..
    STAGES + 1): Chain} puts another buffer at that stage (a test's mismatched stage); the
    wires stay the chain's."""
    period = 1 / freq
    flat = chain.netlist != KIT_SPICE
    head, vdd = header(None if flat else chain.netlist, corner)
    if flat:
        head += f".include {KIT_SPICE}\n"
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VCLK clk 0 PULSE(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
             f"XSH n0 clk VDD VSS {SHAPER}"]
    for k in range(STAGES + 1):          # the last copy is the STAGES-th stage's load
        nets = {"A": f"n{k}", "X": f"n{k + 1}"}
        c = (swap or {}).get(k + 1, chain)
        if c.netlist != KIT_SPICE:
            lines += flatnet.instance(c.netlist, {p: nets.get(p, p) for p in c.order}, f"B{k + 1}", merge=merge)
        else:
            lines.append(f"XB{k + 1} {' '.join(nets.get(p, p) for p in c.order)} {c.name}")
        if wire(chain, load):
            lines.append(f"CW{k + 1} n{k + 1} 0 {wire(chain, load):.4e}")
    lines += [".control", "set noaskquit", "set wr_singlescale",
              f"tran {step:.4e} {t_end(freq, cycles):.6e} 0 {step:.4e}",
              f"wrdata {data.resolve()} v(n0) v(n{STAGES})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def t_end(freq: float, cycles: int) -> float:
    """The end of a run of `cycles` settling cycles, as its deck states it."""
    return float(f"{(cycles + MEASURED) / freq:.6e}")


def _read(path: Path) -> list[tuple[float, float, float]]:
    """(t, v(n0), v(nSTAGES)) rows (wr_singlescale: one time column); a line that is not
    three numbers is an error naming the file and line (waveform.read_wrdata)."""
    from .waveform import read_wrdata
    return [tuple(f) for f in read_wrdata(path, 3)]


def high_time(ts: list, vs: list, level: float, t0: float, t1: float) -> float:
    """Time v spends above `level` within [t0, t1], v linear between samples."""
    total = 0.0
    for (ta, va), (tb, vb) in zip(zip(ts, vs), zip(ts[1:], vs[1:])):
        a, b = max(ta, t0), min(tb, t1)
        if b <= a:
            continue
        if va >= level and vb >= level:
            total += b - a
        elif va > level or vb > level:           # one crossing inside [ta, tb]
            tc = ta + (level - va) / (vb - va) * (tb - ta)
            lo, hi = (a, min(b, tc)) if va > level else (max(a, tc), b)
            total += max(0.0, hi - lo)
    return total


def crossings(ts: list, vs: list, vdd: float) -> list[tuple[float, bool]]:
    """(time, rising) of every 50 % crossing (the sample before it)."""
    mid = vdd / 2
    return [(ts[k], vs[k + 1] > vs[k]) for k in range(len(ts) - 1)
            if (vs[k] - mid) * (vs[k + 1] - mid) < 0 or (vs[k] != mid and vs[k + 1] == mid)]


def half_cycles(ts: list, vs: list, vdd: float, t0: float, t1: float) -> tuple[int, bool]:
    """(half cycles from one 50 % crossing to the next that end in (t0, t1], every one of
    them reaching within SWING of its rail)."""
    xs = crossings(ts, vs, vdd)
    n, ok = 0, True
    for (ta, rising), (tb, _) in zip(xs, xs[1:]):
        if not t0 < tb <= t1:
            continue
        seg = [v for t, v in zip(ts, vs) if ta <= t <= tb]
        n += 1
        ok &= max(seg) > (1 - SWING) * vdd if rising else min(seg) < SWING * vdd
    return n, ok


@dataclass
class Wave:
    """One ngspice run of the chain: `cycles` settling cycles, then MEASURED, from t = 0."""
    freq: float
    step: float
    cycles: int
    vdd: float
    rows: list               # (t, v(chain input), v(last output))


def wave(chain: Chain, load: str, corner: str, freq: float, work: Path, step: float, cycles: int,
         swap: dict | None = None) -> Wave:
    """One transient run of the chain, `cycles` settling cycles long, then MEASURED (`swap`:
    as in deck)."""
    tag = f"{corner}_{load}_{freq / 1e6:.0f}MHz_w{cycles}" + ("" if step == STEP else f"_{step * 1e15:.0f}fs")
    data = work / f"{tag}.txt"
    ngspice.simulate_text(chain.name, deck(chain, load, corner, freq, data, step, cycles, swap=swap), work, tag)
    rows = _read(data)
    if not rows:
        raise JlcError(chain.name, f"no waveform in {data}")
    return Wave(freq, step, cycles, spec.corner(corner).vdd, rows)


def window(w: Wave, cycles: int) -> Run:
    """The run of `cycles` settling cycles (at most the wave's) read from the wave: its rows
    from the cycle before the measured ones (where a half cycle ending in them may start) to
    the end of that run.  A longer run is the shorter one continued: ngspice's time points do
    not depend on where a run ends (each run ends on an edge of the clock, a breakpoint of
    both), so the window holds the shorter run's samples (test_16 holds them to it)."""
    if cycles > w.cycles:
        raise ValueError(f"window of {cycles} settling cycles in a run of {w.cycles}")
    period, vdd = 1 / w.freq, w.vdd
    t_start, t_stop = float(f"{(cycles - 1) * period:.6e}"), t_end(w.freq, cycles)
    rows = [r for r in w.rows if t_start <= r[0] <= t_stop]
    later = [r for r in w.rows if r[0] > t_stop]
    if rows[-1][0] < t_stop and later:
        # the shorter run ends on a time point at its stop; where the clock's edge (a
        # breakpoint of the longer run) is not exactly there (a period that `{:.6e}` rounds),
        # the longer run steps past it: its value there, linear between the two samples
        (ta, *va), (tb, *vb) = rows[-1], later[0]
        rows.append((t_stop, *(a + (b - a) * (t_stop - ta) / (tb - ta) for a, b in zip(va, vb))))
    ts, vin, vout = (list(c) for c in zip(*rows))
    t0 = cycles * period
    win = [(t0 + k * period, t0 + (k + 1) * period) for k in range(MEASURED)]
    duty_in = [high_time(ts, vin, vdd / 2, a, b) / period for a, b in win]
    duty_out = [high_time(ts, vout, vdd / 2, a, b) / period for a, b in win]
    n, ok = half_cycles(ts, vout, vdd, t0, t0 + MEASURED * period)
    xs = crossings(ts, vout, vdd)
    return Run(w.freq, duty_in, duty_out, ok, n, cycles, any(t < t0 for t, _ in xs), len(xs))


def run_once(chain: Chain, load: str, corner: str, freq: float, work: Path, step: float, cycles: int,
             swap: dict | None = None) -> Run:
    """One transient run of the chain after `cycles` settling cycles; its duty cycles and swing."""
    return window(wave(chain, load, corner, freq, work, step, cycles, swap), cycles)


def stuck(w: Wave, before: int, cycles: int) -> bool:
    """The last output has not crossed 50 % from the start of the window of `before`
    settling cycles (the cycle before its measured ones) to the end of the run of `cycles`."""
    period = 1 / w.freq
    t0, t1 = float(f"{(before - 1) * period:.6e}"), t_end(w.freq, cycles)
    rows = [r for r in w.rows if t0 <= r[0] <= t1]
    return not crossings([r[0] for r in rows], [r[2] for r in rows], w.vdd)


def simulate(chain: Chain, load: str, corner: str, freq: float, work: Path, step: float = STEP,
             first: int | None = None, give_up: bool = False) -> Run:
    """The chain settled at `freq`: the first of tries(freq) whose measured cycles agree (the
    last if none does).  One run holds every try up to its length (window), so the runs go
    from `first` (one of the tries; the shortest by default) up, one doubling at a time.
    give_up: a try (not the first) whose output has not crossed 50 % since the window of the
    try before it began is the last (stuck): the chain has lost the clock at `freq`, its run
    fails.  That span is the earlier try's settling plus three cycles and more, and ends
    2 WARM / F_NOM and more after the clock starts (the first try lasts WARM / F_NOM at
    least): for a chain whose output crossed by then at F_NOM (highest_rate checks), past its
    latency.  For the rate search; the DCD at F_NOM runs every try."""
    ks = tries(freq)
    k = ks[0] if first is None else first
    if k not in ks:
        raise ValueError(f"{k} settling cycles is not one of the tries {ks} at {freq / 1e9:g} GHz")
    done = 0
    while True:
        w = wave(chain, load, corner, freq, work, step, k)
        for i, j in enumerate(ks):
            if done < j <= k:
                r = window(w, j)
                if r.settled or (give_up and i > 0 and stuck(w, ks[i - 1], j)):
                    return r
        if k == ks[-1]:
            return r
        done, k = k, ks[ks.index(k) + 1]


def dcd_run(chain: Chain, load: str, corner: str, work: Path, step: float = STEP,
            first: int | None = None) -> Run:
    """The chain's settled run at F_NOM (an unsettled chain is an error); its .dcd is the
    figure.  A chain whose output never toggles, even after the longest settling, has lost
    the clock: its DCD is near -50 % or +50 %.  `first`: as in simulate."""
    r = simulate(chain, load, corner, F_NOM, work, step, first)
    if not (r.settled or r.lost):
        raise JlcError(chain.name, f"{load} {corner}: not settled after {r.cycles} cycles "
                                   f"(DCD per cycle {', '.join(f'{d:+.4%}' for d in r.dcds)})")
    return r


def dcd(chain: Chain, load: str, corner: str, work: Path, step: float = STEP) -> float:
    """The chain's DCD at F_NOM: fraction of the period, signed."""
    return dcd_run(chain, load, corner, work, step, FIRST).dcd


def first_try(freq: float, runs: dict) -> int:
    """The first settling to run at `freq`: the try of the same rank (WARM doubled as many
    times) as the one the nearest lower rate already run settled at, the shortest if none
    did.  The shorter tries are windows of the same run (simulate): a guess changes the
    count of runs, never a verdict."""
    below = [r for f, r in runs.items() if f < freq and r.settled]
    if not below:
        return tries(freq)[0]
    near = max(below, key=lambda r: r.freq)
    return tries(freq)[tries(near.freq).index(near.cycles)]


def highest_rate(chain: Chain, load: str, corner: str, work: Path, runs: dict | None = None) -> float:
    """The highest passing frequency (Hz): see rate_run."""
    return rate_run(chain, load, corner, work, runs).freq


def rate_run(chain: Chain, load: str, corner: str, work: Path, runs: dict | None = None,
             test: str = "passes") -> Run:
    """The run at the highest frequency whose run meets `test` (Run.passes: rail to rail with
    |DCD| below RATE_DCD; Run.swings: rail to rail alone), its .freq the rate, its .dcd the
    DCD there: from F_NOM doubled up to a failing one (or halved down to a passing one, if
    F_NOM fails), then the bracket bisected.  `runs`: {Hz: Run} already made at STEP (the
    DCD's run at F_NOM), and every run made here is added to it, so that a second search
    over the same chain runs no rate twice.  A rate gives up
    on a chain stuck at one level (simulate's give_up) only where the chain's output crossed
    within 2 WARM cycles at F_NOM (its latency below the span a stuck try covers)."""
    runs = {} if runs is None else runs
    if F_NOM not in runs:
        runs[F_NOM] = simulate(chain, load, corner, F_NOM, work, STEP)
    nom = runs[F_NOM]
    give_up = nom.toggled and nom.cycles <= 2 * WARM

    def ok(f: float) -> bool:
        if f not in runs:
            runs[f] = simulate(chain, load, corner, f, work, STEP, first_try(f, runs), give_up)
        return getattr(runs[f], test)

    lo = hi = None
    f = F_NOM
    up = ok(f)
    for _ in range(DOUBLINGS):
        if up:
            lo, f = f, 2 * f
            if not ok(f):
                hi = f
                break
        else:
            hi, f = f, f / 2
            if ok(f):
                lo = f
                break
    if lo is None or hi is None:
        raise JlcError(chain.name, f"{load} {corner}: no failing and passing rate within "
                                   f"{DOUBLINGS} doublings of {F_NOM / 1e9:g} GHz (last {f / 1e9:g} GHz)")
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if ok(mid) else (lo, mid)
    return runs[lo]


def work_dir(chain: Chain, load: str, corner: str) -> Path:
    """One folder per chain (under the build folder)."""
    return paths.BUILD / "matching" / chain.name / f"{corner}_{load}"


def converged(chain: Chain, load: str, corner: str, work: Path) -> tuple[dict, Run]:
    """({"dcd", "step", "cycles", "dcd_half_step"}, the run at STEP): the DCD at STEP, or at
    the first step halved from it whose own half agrees within STEP_AGREE (at most
    STEP_HALVINGS halvings), the settling cycles of that run, and the DCD at half the step.
    The first run holds the settlings up to FIRST; a run at half a step starts at the
    settling the run at the step settled at (the shorter ones are windows of it)."""
    step, d = STEP, dcd_run(chain, load, corner, work, STEP, FIRST)
    at_step = d
    for _ in range(STEP_HALVINGS + 1):
        half = dcd_run(chain, load, corner, work, step / 2, d.cycles)
        if abs(d.dcd - half.dcd) <= STEP_AGREE:
            return {"dcd": d.dcd, "step": step, "cycles": d.cycles, "dcd_half_step": half.dcd}, at_step
        gap, step, d = abs(d.dcd - half.dcd), step / 2, half
    raise JlcError(chain.name, f"{load} {corner}: DCD at {step * 2e12:g} ps and {step * 1e12:g} ps "
                               f"still {gap:.4%} of the period apart")


def measure(name: str, side: str, load: str, corner: str, rate: bool = True) -> dict:
    """One chain of our buffer `name` (side "ours") or its kit counterpart (side "kit"):
    {"dcd", "step", "cycles", "dcd_half_step" (see converged), "rate": Hz (rail to rail with
    |DCD| below RATE_DCD), "rail_rate": Hz (rail to rail alone), "dcd_at_rate": the DCD at
    rail_rate (fraction of its period, the mean of its measured cycles)}."""
    chain = ours(name) if side == "ours" else kit(name)
    work = work_dir(chain, load, corner)
    out, at_step = converged(chain, load, corner, work)
    if rate:
        runs = {F_NOM: at_step}
        out["rate"] = rate_run(chain, load, corner, work / "rate", runs).freq
        rail = rate_run(chain, load, corner, work / "rate", runs, "swings")
        out["rail_rate"], out["dcd_at_rate"] = rail.freq, rail.dcd
    return out


# ---- the rate's grid: the bracket the search ends on ---------------------------------

def grid(rate: float) -> tuple[float, float]:
    """(rate snapped to the search's grid, the grid step): the search ends on a bracket
    [rate, rate + step] whose low end passes and high end fails (a report rounds the rate)."""
    lo0 = F_NOM * 2.0 ** math.floor(math.log2(rate / F_NOM) + 1e-9)
    step = lo0 / 2 ** BISECTIONS
    return lo0 + round((rate - lo0) / step) * step, step


# ---- reports/matching.md ---------------------------------------------------------------

REPORT = paths.REPORTS / "matching.md"
LOADS = tuple(WIRE)
SIDES = ("ours", "kit")


def jobs() -> list[tuple[str, str, str, str]]:
    """Every chain: (buffer, side, load, corner), the longest first (ours, the larger drive,
    the heavier load, the slower corner), so that a pool does not end on a long one alone."""
    corners = spec.used("matching")
    order = lambda j: (SIDES.index(j[1]), -spec.drive(j[0]), -LOADS.index(j[2]), -corners.index(j[3]))
    return sorted(((n, side, load, corner) for n in buffers() for corner in spec.used("matching")
                   for load in LOADS for side in SIDES), key=order)


def load_label(name: str, load: str) -> str:
    return f"{load} ({WIRE[load] * spec.drive(name) * 1e15:.0f} fF)"


def ratio(kit_dcd: float, our_dcd: float) -> float:
    return abs(kit_dcd) / abs(our_dcd) if our_dcd else math.inf


HEAD = ("cell", "kit cell", "corner", "load", "our DCD (%)", "kit DCD (%)", "kit/ours", "step ours / kit (ps)",
        "settling ours / kit (cycles)", "our highest rate (GHz)", "kit highest rate (GHz)",
        "our rail-to-rail rate (GHz)", "kit rail-to-rail rate (GHz)", "our DCD there (%)", "kit DCD there (%)",
        "targets")


MISSED = {"chain_dcd": "DCD above target", "chain_dcd_vs_kit": "kit/ours below target",
          "chain_rate": "rate below the kit's", "chain_dcd_at_rate": "DCD at the rail-to-rail rate above target",
          "chain_dcd_vs_kit_at_rate": "kit/ours at the rail-to-rail rates below target"}


def row(name: str, load: str, corner: str, o: dict, k: dict) -> str:
    """One table row; its verdict read back from the row as `jlc unmet` reads it."""
    from .. import targets
    c = cells.get(name)
    r = dict(zip(HEAD, (c.full_name, c.kit_cell, corner, load_label(name, load), f"{o['dcd'] * 100:+.3f}",
                        f"{k['dcd'] * 100:+.3f}", f"{ratio(k['dcd'], o['dcd']):.2f}x",
                        f"{o['step'] * 1e12:g} / {k['step'] * 1e12:g}", f"{o['cycles']} / {k['cycles']}",
                        f"{o['rate'] / 1e9:.4f}", f"{k['rate'] / 1e9:.4f}", f"{o['rail_rate'] / 1e9:.4f}",
                        f"{k['rail_rate'] / 1e9:.4f}", f"{o['dcd_at_rate'] * 100:+.3f}",
                        f"{k['dcd_at_rate'] * 100:+.3f}")))
    miss = [MISSED[f.key] for f in targets.matching_row(r) if not f.met]
    r["targets"] = "met" if not miss else "**missed**: " + "; ".join(miss)
    return "| " + " | ".join(r[h] for h in HEAD) + " |"


def render(res: dict) -> str:
    """res: {(buffer, side, load, corner): measure()'s dict}."""
    from .. import targets
    step_worst = max(abs(r["dcd"] - r["dcd_half_step"]) for r in res.values())
    lines = [
        "# Clock-buffer chains: duty-cycle distortion (generated by `jlc matching`)", "",
        f"An ideal 50 % clock with {EDGE * 1e12:.0f} ps edges, shaped by the kit's {SHAPER} (schematic), "
        f"drives {STAGES} stages of one buffer; a {STAGES + 1}th copy loads the last stage, so every stage "
        "sees the same load. Every stage output carries a wire capacitor: light 0, nominal 5 fF x N, "
        "heavy 20 fF x N (N the drive). Ours: the extracted netlists (`jlc draw`, Magic with parasitic "
        "capacitances), written flat, each set of parallel fingers (the same nets, W and L, either "
        "orientation) run as one device of m = their count and their mean junction areas and perimeters "
        "(`src/jlc/char/flatnet.py`): the same circuit, with fewer model evaluations (tests/test_16 runs a "
        "chain both ways). The kit's buf_N: its schematic netlists (`libs.ref/sg13g2_stdcell/spice`), "
        "because the kit ships no extracted netlist. Source: `src/jlc/char/dcd.py`; command: `jlc matching`.",
        "",
        f"DCD = (high time at the {STAGES}th output - high time at the chain input) / period at 50 % VDD "
        f"and {F_NOM / 1e9:g} GHz, signed (negative: the output's high phase is shorter), the mean of "
        f"cycles {WARM + 1}..{WARM + MEASURED} of the run, each over one whole period; the settling before "
        f"them ({WARM} cycle at first) is doubled, at most {SETTLE_TRIES - 1} times, until the output has "
        f"crossed 50 % before them (the chain's latency is over) and they agree within {SETTLED * 100:g} % "
        f"of the period (the settling column names the count). One ngspice run holds every settling up to "
        f"its own (a longer run is the shorter one continued, sample for sample): the first run at "
        f"{F_NOM / 1e9:g} GHz is {FIRST} settling cycles long, the one at half the step as long as the settling "
        f"found at the step. A chain whose output never crosses has "
        f"lost the clock: it reads about -50 % (stuck low) or +50 %. Fixed step {STEP * 1e12:g} ps, halved "
        f"(at most {STEP_HALVINGS} times) until the DCD at half the step agrees within {STEP_AGREE * 100:g} % "
        f"of the period; the step column names the one each figure was run at (the worst disagreement "
        f"with its half: {step_worst * 100:.4f} %).",
        "",
        f"Highest passing rate: a chain passes at f when, over the {MEASURED} measured cycles (settled), "
        f"its {STAGES}th output crosses 50 % VDD twice per cycle, falls below {SWING * 100:g} % of VDD in "
        f"every low half cycle and rises above {(1 - SWING) * 100:g} % in every high one (each half cycle "
        f"ending in them), and its |DCD| "
        f"stays below {RATE_DCD * 100:g} % of the period in each cycle. Found by doubling from "
        f"{F_NOM / 1e9:g} GHz up to a failing rate (halving down to a passing one where {F_NOM / 1e9:g} GHz "
        f"fails: a rate below {F_NOM / 1e9:g} GHz), then {BISECTIONS} bisections of that bracket: the rate "
        f"shown passes, one grid step (the bracket / {2 ** BISECTIONS}) above it fails. At any rate "
        f"the settling starts at {WARM / F_NOM * 1e9:g} ns or more (whole cycles), doubled as for the DCD; "
        f"every rate is run once ({F_NOM / 1e9:g} GHz: the DCD's run), its first run as many settling "
        f"doublings long as the nearest lower rate needed, at the fixed step {STEP * 1e12:g} ps. Where the output "
        f"stays at one level from the start of one settling's window to the end of the next one's (that is "
        f"past {2 * WARM / F_NOM * 1e9:g} ns; for a chain whose output crossed by then at {F_NOM / 1e9:g} GHz), the "
        f"chain has lost the clock at that rate: it fails there, the longer settlings unrun.",
        "",
        "Highest rail-to-rail rate: the same search with the swing alone (settled, two 50 % crossings a cycle, "
        f"every half cycle within {SWING * 100:g} % of its rail), whatever the duty cycle; the runs of the first "
        "search serve it (no rate is run twice). The DCD there: the mean of that rate's measured cycles, each "
        "over one whole period of that rate.",
        "",
        f"Targets (`src/jlc/targets.py`; misses in `reports/unmet.md`): |DCD| <= "
        f"{targets.limit('chain_dcd', spec.used('matching')[0]) * 100:g} % of the period; kit |DCD| / our "
        f"|DCD| >= {targets.limit('chain_dcd_vs_kit'):g}x; our highest rate / the kit's >= "
        f"{targets.limit('chain_rate'):g}x; and at each chain's own highest rail-to-rail rate |DCD| <= "
        f"{targets.limit('chain_dcd_at_rate', spec.used('matching')[0]) * 100:g} % of that period, the kit's |DCD| "
        f"there / ours there >= {targets.limit('chain_dcd_vs_kit_at_rate'):g}x.",
        "",
        "| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    lines += [row(name, load, corner, res[(name, "ours", load, corner)], res[(name, "kit", load, corner)])
              for name in buffers() for corner in spec.used("matching") for load in LOADS]
    return "\n".join(lines) + "\n"
