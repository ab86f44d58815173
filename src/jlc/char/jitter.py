"""Period jitter of a clock-buffer chain from supply ripple and from transient device noise,
ours (extracted) beside the kit's buf_N (schematic), on the chain of char/dcd.py.

The chain: the ideal clock (EDGE rise and fall) -> the kit's sg13g2_inv_4 (schematic) on a
quiet supply -> STAGES copies of the buffer under test -> one more copy as the last stage's
load, each stage output with the nominal wire of char/dcd.py.  The buffers sit on their own
supply VDDC, so that the ripple reaches the chain and not the clock that enters it.  Every
copy is written flat: ours as char/flatnet.py writes the extracted netlist (parallel fingers
merged), the kit's device lines as its schematic states them (flatnet.kit_instance), so that every
internal node of every copy is a node of the deck a noise source can reach.

Ripple: VDDC = VDD + RIPPLE sin(2 pi f t) for each f of RIPPLE_HZ.  Noise: the kit's PSP
model gives no device noise in a transient, so each internal and output node of each copy
gets a current source of Gaussian samples of rms NA, each held for NT: white (its one-sided
density 2 NA^2 NT, falling as sinc^2 (f NT)) far beyond an edge's bandwidth, so NA =
sqrt(S / (2 NT)); S is the node's short-circuit drain-noise current density, from a `.noise`
analysis of one copy with its input and every one of its nodes held at VDD / 2 (both
devices of each stage conducting: the middle of an edge, where noise moves a crossing),
read at S_HZ, above the devices' flicker corner.  Applied at all times, not only during
edges: a bound, the same for ours and the kit's.  Fixed seeds (SEEDS), a count of them.
The source is ngspice's TRRANDOM (type 2, Gaussian), not TRNOISE: in ngspice 45 TRNOISE's
white samples come from a pool seeded by the process id, so `.options seed` does not repeat
them (measured: the same deck twice gives other values), while TRRANDOM's draws follow the
seed (the same seed, the same values; tests/test_16 holds this).

Measured over MEASURED periods after SETTLE: the rising 50 % crossings (of the nominal VDD)
of every stage output, their periods (period jitter: standard deviation and peak-to-peak),
and their time-interval error (each crossing from the straight line fitted through them).
Insertion delay: the chain input's 50 % crossing to the last stage's, the mean of the rising
and the falling edges, on the quiet chain.
"""
import math
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, paths, spec
from ..flow import ngspice
from . import dcd, flatnet
from .function import header
from .waveform import read_wrdata

STAGES = dcd.STAGES
F_CLK = dcd.F_NOM
EDGE = dcd.EDGE
LOAD = "nominal"              # char/dcd.py's nominal wire on every stage output
STEP = 1e-12                  # s: the fixed largest step of every run
SETTLE = 4                    # clock cycles before the measured ones
MEASURED = 54                 # clock periods measured: two periods of the 37 MHz ripple
RIPPLE = 10e-3                # V, peak, on the chain's supply
RIPPLE_HZ = (37e6, 1.37e9)    # a slow supply ripple, and one near 1 / the chains' insertion delay
# s: the noise samples' spacing.  2 ps against 1 ps (ours jlc_clkbuf_4, typ, seeds 1-4, run at
# 995414e with this bench): mean 0.157 against 0.149 ps rms, within the seeds' spread (0.135 to
# 0.170 ps), at about 0.6x the time
NT = 2e-12
S_HZ = 10e9                   # Hz: where the node's noise density is read
SEEDS = (1, 2, 3, 4, 5)


# ---- the copies, written flat ----------------------------------------------------------

def copy(chain: dcd.Chain, nets: dict[str, str], prefix: str) -> list[str]:
    if chain.netlist == dcd.KIT_SPICE:
        return flatnet.kit_instance(chain.name, nets, prefix)
    return flatnet.instance(chain.netlist, nets, prefix)


def inner_nodes(chain: dcd.Chain) -> list[str]:
    """The nodes of one copy that are not its ports, sorted."""
    if chain.netlist == dcd.KIT_SPICE:
        _, body = flatnet.kit_lines(chain.name)
        nodes = {n for l in body for n in flatnet.KIT_DEVICE.match(l).groups()[1:5]}
    else:
        _, _, devs, _ = flatnet.parse(chain.netlist.read_text(), str(chain.netlist))
        nodes = {n for f in devs for n in (f.d, f.g, f.s, f.b)}
    return sorted(nodes - set(chain.order))


def noisy_nodes(chain: dcd.Chain) -> list[str]:
    """Where a copy's noise enters: its internal nodes, then its output X."""
    return inner_nodes(chain) + ["X"]


# ---- each node's noise density ---------------------------------------------------------

def density_deck(chain: dcd.Chain, corner: str) -> tuple[str, list[str]]:
    """One copy, its input and every noisy node held at VDD / 2 (each through a 0 V source
    whose current a 1 ohm transresistance turns into the node the `.noise` reads): the
    short-circuit noise current of each node, one `.noise` per node at S_HZ."""
    head, vdd = header(None, corner)
    if chain.netlist == dcd.KIT_SPICE:
        head += f".include {dcd.KIT_SPICE}\n"
    nodes = noisy_nodes(chain)
    held = {n: f"h{k}" for k, n in enumerate(nodes)}          # the node's own name in the deck
    nets = {"A": "a", "X": held["X"], "VDD": "VDD", "VSS": "VSS"}
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VA a 0 DC {vdd / 2} AC 1",
             *copy(chain, {p: nets[p] for p in chain.order}, "D")]
    name = lambda n: held[n] if n == "X" else f"D_{n}"
    for k, n in enumerate(nodes):
        lines += [f"VM{k} {name(n)} m{k} 0", f"VH{k} m{k} 0 {vdd / 2}", f"HN{k} t{k} 0 VM{k} 1"]
    lines += [".control", "set noaskquit"]
    for k, n in enumerate(nodes):
        lines += [f"noise v(t{k}) va dec 1 {S_HZ:.4e} {S_HZ:.4e}", f"echo JLC_NOISE {k} $&onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", nodes


def densities(chain: dcd.Chain, corner: str, work: Path) -> dict[str, float]:
    """{node: S (A^2/Hz)} of one copy at `corner`; a node without its line is an error."""
    deck, nodes = density_deck(chain, corner)
    out = ngspice.simulate_text(chain.name, deck, work, f"density_{corner}")
    return read_densities(out, nodes, work / f"density_{corner}.log")


def read_densities(out: str, nodes: list[str], log: Path) -> dict[str, float]:
    """{node: S} from the JLC_NOISE lines of a density run's output (kept as `log`): each
    node once, its density (A/sqrt(Hz)) a positive number; anything else is an error naming
    the log and the line."""
    got = {}
    for n, line in enumerate(out.splitlines(), 1):
        f = line.split()
        if f[:1] != ["JLC_NOISE"]:
            continue
        try:
            k, v = int(f[1]), float(f[2])
        except (IndexError, ValueError):
            k, v = -1, 0.0
        if len(f) != 3 or not 0 <= k < len(nodes) or nodes[k] in got or not v > 0:
            raise JlcError(None, f"{log}:{n}: JLC_NOISE line does not parse: {line.strip()!r}")
        got[nodes[k]] = v ** 2
    if set(got) != set(nodes):
        raise JlcError(None, f"{log}: no noise density for {sorted(set(nodes) - set(got))}")
    return got


def amplitude(s: float) -> float:
    """TRNOISE's rms amplitude for a one-sided density s (A^2/Hz): sampled every NT, its
    density is 2 NA^2 NT up to 1 / (2 NT)."""
    return math.sqrt(s / (2 * NT))


# ---- the chain -------------------------------------------------------------------------

@dataclass(frozen=True)
class Disturb:
    """What the chain's run adds: a ripple (V peak, Hz) on its supply, or noise on its nodes
    (densities {node: A^2/Hz}, a seed, a factor on every amplitude)."""
    ripple: float = 0.0
    hz: float = 0.0
    noise: tuple = ()        # ((node, S), ...)
    seed: int = 0
    scale: float = 1.0


def t_end() -> float:
    """Two periods past the measured ones: the last measured crossing may come up to a period
    after the window opens, and a jittered one later still."""
    return (SETTLE + MEASURED + 2) / F_CLK


def deck(chain: dcd.Chain, corner: str, data: Path, dist: Disturb = Disturb(), stages: int = STAGES,
         swap: dict | None = None) -> str:
    """The chain at `corner` with `dist`; every stage output written to `data`.  `swap`:
    {stage: Chain} puts another buffer at that stage (a test's mismatched stage)."""
    head, vdd = header(None, corner)
    head += f".include {dcd.KIT_SPICE}\n"
    period = 1 / F_CLK
    supply = f"DC {vdd}" if not dist.ripple else f"SIN({vdd} {dist.ripple:.4e} {dist.hz:.6e} 0 0 0)"
    lines = [head, f"VDD VDD 0 {vdd}", f"VDDC VDDC 0 {supply}", "VSS VSS 0 0",
             f"VCLK clk 0 PULSE(0 {vdd} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
             f"XSH n0 clk VDD VSS {dcd.SHAPER}"]
    if dist.noise:
        lines.insert(1, f".options seed={dist.seed}")
    for k in range(stages + 1):             # the last copy is the last stage's load
        c = (swap or {}).get(k + 1, chain)
        nets = {"A": f"n{k}", "X": f"n{k + 1}", "VDD": "VDDC", "VSS": "VSS"}
        lines += copy(c, {p: nets[p] for p in c.order}, f"B{k + 1}")
        if dcd.wire(chain, LOAD):
            lines.append(f"CW{k + 1} n{k + 1} 0 {dcd.wire(chain, LOAD):.4e}")
        for j, (node, s) in enumerate(dist.noise if k < stages else ()):
            net = f"n{k + 1}" if node == "X" else f"B{k + 1}_{node}"
            lines.append(f"IN{k + 1}_{j} {net} 0 TRRANDOM(2 {NT:.4e} 0 {amplitude(s) * dist.scale:.6e} 0)")
    lines += [".control", "set noaskquit", "set wr_singlescale",
              f"tran {STEP:.4e} {t_end():.6e} 0 {STEP:.4e}",
              f"wrdata {data.resolve()} {' '.join(f'v(n{k})' for k in range(stages + 1))}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(chain: dcd.Chain, corner: str, work: Path, tag: str, dist: Disturb = Disturb(),
        stages: int = STAGES, swap: dict | None = None) -> list[list[float]]:
    """One run: its columns t, v(n0) .. v(n<stages>)."""
    data = work / f"{tag}.txt"
    ngspice.simulate_text(chain.name, deck(chain, corner, data, dist, stages, swap), work, tag)
    rows = read_wrdata(data, stages + 2)
    if not rows:
        raise JlcError(chain.name, f"no waveform in {data}")
    return [list(c) for c in zip(*rows)]


# ---- what a run shows -----------------------------------------------------------------

def edges(ts: list, vs: list, level: float, rising: bool = True) -> list[float]:
    """Every crossing of `level` in one direction, linear between the samples."""
    out = []
    for (ta, va), (tb, vb) in zip(zip(ts, vs), zip(ts[1:], vs[1:])):
        if (va < level <= vb) if rising else (va > level >= vb):
            out.append(ta + (level - va) / (vb - va) * (tb - ta))
    return out


def measured(xs: list[float]) -> list[float]:
    """The crossings of the measured window: from the end of SETTLE cycles, MEASURED + 1 of them
    (MEASURED periods); fewer is an error (the chain lost the clock)."""
    t0 = SETTLE / F_CLK
    got = [t for t in xs if t >= t0][:MEASURED + 1]
    if len(got) < MEASURED + 1:
        raise JlcError(None, f"{len(got)} rising crossings after {t0 * 1e9:g} ns, {MEASURED + 1} needed")
    return got


@dataclass
class Jitter:
    rms: float               # s: standard deviation of the periods
    pp: float                # s: the longest period less the shortest
    tie_rms: float           # s: time-interval error, from the line fitted through the crossings
    tie_pp: float


def jitter(xs: list[float]) -> Jitter:
    """Period jitter and time-interval error of a run of crossings."""
    ps = [b - a for a, b in zip(xs, xs[1:])]
    mean = sum(ps) / len(ps)
    rms = math.sqrt(sum((p - mean) ** 2 for p in ps) / len(ps))
    n = len(xs)
    km, tm = (n - 1) / 2, sum(xs) / n
    slope = sum((k - km) * (t - tm) for k, t in enumerate(xs)) / sum((k - km) ** 2 for k in range(n))
    tie = [t - (tm + slope * (k - km)) for k, t in enumerate(xs)]
    return Jitter(rms, max(ps) - min(ps), math.sqrt(sum(e * e for e in tie) / n), max(tie) - min(tie))


def stage_jitter(cols: list[list[float]], vdd: float) -> list[Jitter]:
    """Period jitter at each node n0 (the chain's input) .. n<stages>."""
    return [jitter(measured(edges(cols[0], v, vdd / 2))) for v in cols[1:]]


def insertion_delay(cols: list[list[float]], vdd: float) -> float:
    """The chain input's 50 % crossing to the last stage's, the mean of the rising and the
    falling edges over the measured window.  The k-th crossing of the output is the k-th of
    the input, counted from the start (a buffer chain keeps the edge's sense, and every
    node starts at its DC level): the delay may be longer than a period."""
    ts, vin, vout = cols[0], cols[1], cols[-1]
    t0, out = SETTLE / F_CLK, []
    for rising in (True, False):
        a, b = edges(ts, vin, vdd / 2, rising), edges(ts, vout, vdd / 2, rising)
        pairs = [(x, y) for x, y in zip(a, b) if x >= t0][:MEASURED]
        if len(pairs) < MEASURED // 2 or any(y <= x for x, y in pairs):
            raise JlcError(None, f"{len(pairs)} {'rising' if rising else 'falling'} input crossings after "
                                 f"{t0 * 1e9:g} ns with an output crossing after each, in order")
        out += [y - x for x, y in pairs]
    return sum(out) / len(out)


# ---- the jobs: one ngspice run each ----------------------------------------------------

SIDES = dcd.SIDES
KINDS = ("quiet", "ripple", "noise")


def jobs() -> list[tuple]:
    """Every run: (buffer, side, corner, kind, what) -- what: the ripple's Hz, the noise's
    seed, 0 for the quiet chain; the longest first (noise, the larger drive, the slower
    corner), so that a pool does not end on a long one alone."""
    corners = spec.used("matching")
    out = [(n, side, c, kind, what) for n in dcd.buffers() for side in SIDES for c in corners
           for kind, whats in (("quiet", (0,)), ("ripple", RIPPLE_HZ), ("noise", SEEDS)) for what in whats]
    order = lambda j: (-KINDS.index(j[3]), -spec.drive(j[0]), -corners.index(j[2]), SIDES.index(j[1]), j[4])
    return sorted(out, key=order)


def work_dir(chain: dcd.Chain, corner: str) -> Path:
    return paths.BUILD / "matching" / "jitter" / chain.name / corner


def measure(name: str, side: str, corner: str, kind: str, what: float, work: Path | None = None) -> dict:
    """One run of the chain of buffer `name` (ours or the kit's): {"stages": [[rms, pp,
    tie_rms, tie_pp] (s) at n0 .. n<STAGES>], "delay": the insertion delay (s; the quiet
    chain), "densities": {node: S} (the noise's)}; in `work` (default: the build folder's)."""
    chain = dcd.ours(name) if side == "ours" else dcd.kit(name)
    work, vdd = work or work_dir(chain, corner), spec.corner(corner).vdd
    out = {}
    if kind == "quiet":
        dist, tag = Disturb(), "quiet"
    elif kind == "ripple":
        dist, tag = Disturb(RIPPLE, what), f"ripple_{what / 1e6:.0f}MHz"
    elif kind == "noise":
        s = densities(chain, corner, work)
        dist, tag, out["densities"] = Disturb(noise=tuple(sorted(s.items())), seed=int(what)), f"noise_seed{what}", s
    else:
        raise ValueError(f"unknown run kind {kind!r}")
    cols = run(chain, corner, work, tag, dist)
    try:
        out["stages"] = [[j.rms, j.pp, j.tie_rms, j.tie_pp] for j in stage_jitter(cols, vdd)]
        if kind == "quiet":
            out["delay"] = insertion_delay(cols, vdd)
    except JlcError as e:
        raise JlcError(chain.name, f"{corner} {tag}: {e.message} ({work / tag}.txt)") from None
    (work / f"{tag}.txt").unlink()          # tens of MB a run: the figures are what is kept
    return out


# ---- reports/matching.md: the jitter sections ------------------------------------------

PLOT = paths.REPORTS / "matching_jitter.svg"
TYP = spec.used("matching")[0]
PS = 1e12


def hz_label(hz: float) -> str:
    return f"{hz / 1e6:g} MHz" if hz < 1e9 else f"{hz / 1e9:g} GHz"


def ratio(ours: float, kit: float) -> str:
    return f"{ours / kit:.3f}x" if kit else ("0.000x" if ours == 0 else "infx")


def verdict(figs: list) -> str:
    miss = [MISSED[f.key] for f in figs if not f.met]
    return "met" if not miss else "**missed**: " + "; ".join(miss)


MISSED = {"jitter_ripple": "ripple jitter above the kit's", "jitter_noise": "noise jitter above the kit's",
          "jitter_per_delay": "per ns not 20 % below the kit's"}

RIPPLE_HEAD = ("cell", "kit cell", "corner", "ripple", "our period jitter rms (ps)", "kit period jitter rms (ps)",
               "ours/kit", "our peak-to-peak (ps)", "kit peak-to-peak (ps)", "our TIE rms / peak-to-peak (ps)",
               "kit TIE rms / peak-to-peak (ps)", "targets")
NOISE_HEAD = ("cell", "kit cell", "corner", "our period jitter rms (ps)", "our seeds min..max (ps)",
              "kit period jitter rms (ps)", "kit seeds min..max (ps)", "ours/kit", "our TIE rms (ps)",
              "kit TIE rms (ps)", "targets")
DENSITY_HEAD = ("cell", "corner", "node", "S (A^2/Hz)", "NA (uA)")
DELAY_HEAD = ("cell", "kit cell", "corner", "our insertion delay (ns)", "kit insertion delay (ns)", "jitter",
              "ours (ps rms / ns)", "kit (ps rms / ns)", "ours/kit", "targets")


def _row(head: tuple, values: tuple, reader) -> str:
    r = dict(zip(head, values))
    r["targets"] = verdict(reader(r))
    return "| " + " | ".join(r[h] for h in head) + " |"


def noise_stats(res: dict, name: str, side: str, corner: str) -> tuple[float, float, float, float]:
    """(mean, least, greatest rms period jitter at the last stage over the seeds, mean TIE rms)."""
    rms = [res[(name, side, corner, "noise", s)]["stages"][-1][0] for s in SEEDS]
    tie = [res[(name, side, corner, "noise", s)]["stages"][-1][2] for s in SEEDS]
    return sum(rms) / len(rms), min(rms), max(rms), sum(tie) / len(tie)


def ripple_rows(res: dict) -> list[str]:
    from .. import cells, targets
    out = []
    for name in dcd.buffers():
        c = cells.get(name)
        for corner in spec.used("matching"):
            for hz in RIPPLE_HZ:
                o, k = (res[(name, side, corner, "ripple", hz)]["stages"][-1] for side in SIDES)
                out.append(_row(RIPPLE_HEAD, (
                    c.full_name, c.kit_cell, corner, hz_label(hz), f"{o[0] * PS:.3f}", f"{k[0] * PS:.3f}",
                    ratio(o[0], k[0]), f"{o[1] * PS:.3f}", f"{k[1] * PS:.3f}",
                    f"{o[2] * PS:.3f} / {o[3] * PS:.3f}", f"{k[2] * PS:.3f} / {k[3] * PS:.3f}", ""),
                    targets.jitter_ripple_row))
    return out


def noise_rows(res: dict) -> list[str]:
    from .. import cells, targets
    out = []
    for name in dcd.buffers():
        c = cells.get(name)
        for corner in spec.used("matching"):
            o, k = (noise_stats(res, name, side, corner) for side in SIDES)
            out.append(_row(NOISE_HEAD, (
                c.full_name, c.kit_cell, corner, f"{o[0] * PS:.3f}", f"{o[1] * PS:.3f}..{o[2] * PS:.3f}",
                f"{k[0] * PS:.3f}", f"{k[1] * PS:.3f}..{k[2] * PS:.3f}", ratio(o[0], k[0]),
                f"{o[3] * PS:.3f}", f"{k[3] * PS:.3f}", ""), targets.jitter_noise_row))
    return out


def density_rows(res: dict) -> list[str]:
    from .. import cells
    out = []
    for name in dcd.buffers():
        for side in SIDES:
            cell = cells.get(name).full_name if side == "ours" else cells.get(name).kit_cell
            for corner in spec.used("matching"):
                got = [res[(name, side, corner, "noise", s)]["densities"] for s in SEEDS]
                if any(g != got[0] for g in got):
                    raise JlcError(cell, f"{corner}: the noise densities differ between seeds")
                out += [f"| {cell} | {corner} | {n} | {s:.3e} | {amplitude(s) * 1e6:.3f} |"
                        for n, s in sorted(got[0].items())]
    return out


def delay_rows(res: dict) -> list[str]:
    from .. import cells, targets
    out = []
    for name in dcd.buffers():
        c = cells.get(name)
        for corner in spec.used("matching"):
            d = {side: res[(name, side, corner, "quiet", 0)]["delay"] for side in SIDES}
            what = [(f"ripple {hz_label(hz)}", {side: res[(name, side, corner, "ripple", hz)]["stages"][-1][0]
                                                for side in SIDES}) for hz in RIPPLE_HZ]
            what.append(("noise", {side: noise_stats(res, name, side, corner)[0] for side in SIDES}))
            for label, j in what:
                o, k = (j[side] * PS / (d[side] * 1e9) for side in SIDES)
                out.append(_row(DELAY_HEAD, (
                    c.full_name, c.kit_cell, corner, f"{d['ours'] * 1e9:.4f}", f"{d['kit'] * 1e9:.4f}", label,
                    f"{o:.4f}", f"{k:.4f}", ratio(o, k), ""), targets.jitter_delay_row))
    return out


def table(head: tuple, rows: list[str]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head), *rows]


def render(res: dict, command: str, commit: str) -> str:
    """The jitter sections of reports/matching.md; res: {job: measure()'s dict}."""
    from .. import targets
    floor = max(r["stages"][-1][0] for j, r in res.items() if j[3] == "quiet")
    lines = [
        "## Period jitter", "",
        f"Made by `{command}` at commit {commit} (source: `src/jlc/char/jitter.py`). The chain of the DCD "
        f"table ({STAGES} stages, the kit's {dcd.SHAPER} shaping the clock, a {STAGES + 1}th copy as the last "
        f"stage's load), at the {LOAD} load ({dcd.WIRE[LOAD] * 1e15:g} fF x N on every stage output) and "
        f"{F_CLK / 1e9:g} GHz, {EDGE * 1e12:g} ps edges into the shaper. The buffers sit on their own supply; "
        f"the shaper stays on a quiet one, so only the chain sees the disturbance. Every copy is written flat: "
        f"ours the extracted netlist (parallel fingers merged, `src/jlc/char/flatnet.py`), the kit's buf_N its "
        f"schematic's device lines, so that a noise source reaches each of its nodes. Measured at the "
        f"{STAGES}th stage's output over {MEASURED} periods after {SETTLE} settling cycles (fixed largest step "
        f"{STEP * 1e12:g} ps): the rising crossings of 50 % of the nominal VDD, their periods (period jitter: "
        f"their standard deviation, rms, and longest less shortest, peak-to-peak) and the time-interval error "
        f"(TIE: each crossing from the straight line fitted through them). The same chain with a quiet supply "
        f"and no noise source shows {floor * PS:.4f} ps rms at most (every chain, both corners): the bench's "
        f"own floor.", "",
        f"Targets (`src/jlc/targets.py`; misses in `reports/unmet.md`), at "
        f"{' and '.join(spec.used('matching'))}: our rms period jitter from ripple at most "
        f"{targets.limit('jitter_ripple', TYP):g}x, from noise at most {targets.limit('jitter_noise', TYP):g}x "
        f"the kit chain's of the same drive; per ns of insertion delay at most "
        f"{targets.limit('jitter_per_delay', TYP):g}x the kit's.", "",
        "### Period jitter from supply ripple", "",
        f"A sine of {RIPPLE * 1e3:g} mV peak on the chain's supply at {hz_label(RIPPLE_HZ[0])} ({MEASURED} "
        f"periods of the clock hold two of its periods) and at {hz_label(RIPPLE_HZ[1])}, near one over the "
        f"chains' insertion delays (the last table: a ripple whose period is about the time an edge takes "
        f"through the chain); neither is a multiple of the clock's {F_CLK / 1e9:g} GHz, which would shift every "
        f"edge alike and show no period jitter. An edge's delay follows the supply averaged over the time the "
        f"edge takes through the chain, so a ripple whose period is close to that time largely averages out, "
        f"the more so the closer: at {hz_label(RIPPLE_HZ[1])} (a period of {1e12 / RIPPLE_HZ[1]:.0f} ps) each "
        f"chain's figure depends on how near its own insertion delay lies, and a chain a little slower or "
        f"faster than another can read several times less or more.", "",
        *table(RIPPLE_HEAD, ripple_rows(res)), "",
        f"![period jitter against stage, supply ripple at {hz_label(RIPPLE_HZ[0])}](matching_jitter.svg)", "",
        "### Period jitter from transient device noise", "",
        f"The kit's PSP model gives no device noise in a transient. So each internal node and the output of each "
        f"copy (the {STAGES} stages') gets a current source of Gaussian samples of rms NA, each held for NT = "
        f"{NT * 1e12:g} ps (ngspice's TRRANDOM, whose draws repeat with `.options seed`; TRNOISE's white samples "
        f"do not in ngspice 45): white, one-sided density 2 NA^2 NT (falling as sinc^2(f NT), 1 / (2 NT) = "
        f"{1 / (2 * NT) / 1e9:g} GHz), far above an edge's bandwidth, so NA = sqrt(S / (2 NT)). "
        f"S is the node's short-circuit drain-noise current density (one-sided), from an ngspice `.noise` of one "
        f"copy with its input and each of its nodes held at VDD / 2 (each stage's two devices both conducting: "
        f"the middle of an edge, where noise moves a crossing), read at {S_HZ / 1e9:g} GHz, above the devices' "
        f"flicker corner. The sources stay on between edges too: a bound, the same for ours and the kit's. "
        f"Seeds {', '.join(map(str, SEEDS))} ({len(SEEDS)} runs a chain): the rms is their mean, min..max "
        f"their spread.", "",
        *table(NOISE_HEAD, noise_rows(res)), "",
        "Noise densities (per copy; one copy's nodes):", "",
        *table(DENSITY_HEAD, density_rows(res)), "",
        "### Jitter per ns of insertion delay", "",
        "Insertion delay: the chain input's 50 % crossing to the last stage's, the mean of the rising and the "
        "falling edges, quiet supply. A slower buffer spends longer in its edges and picks up more; per ns of "
        "delay the two chains are judged on what the delay buys.", "",
        *table(DELAY_HEAD, delay_rows(res)), ""]
    return "\n".join(lines)


COLORS = ("#1b6ca8", "#c0392b", "#27ae60", "#8e44ad", "#d68910", "#555555")


def plot(res: dict, corner: str | None = None, hz: float | None = None) -> str:
    """An SVG: rms period jitter at each stage (0: the chain's input), ripple at `hz`
    (RIPPLE_HZ[0]) at `corner` (typ); ours solid, the kit's dashed, one colour per drive."""
    corner = corner or spec.used("matching")[0]
    hz = hz or RIPPLE_HZ[0]
    lines = {(n, side): [s[0] * PS for s in res[(n, side, corner, "ripple", hz)]["stages"]]
             for n in dcd.buffers() for side in SIDES}
    top = max(max(v) for v in lines.values()) * 1.1 or 1.0
    w, h, x0, y0, x1, y1 = 520, 320, 50, 20, 380, 280
    X = lambda k: x0 + (x1 - x0) * k / STAGES
    Y = lambda v: y1 - (y1 - y0) * v / top
    svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{w}" height="{h}" font-family="sans-serif" '
           f'font-size="11">', f'<rect width="{w}" height="{h}" fill="white"/>',
           f'<line x1="{x0}" y1="{y1}" x2="{x1}" y2="{y1}" stroke="black"/>',
           f'<line x1="{x0}" y1="{y0}" x2="{x0}" y2="{y1}" stroke="black"/>',
           f'<text x="{(x0 + x1) / 2}" y="{h - 8}" text-anchor="middle">stage</text>',
           f'<text x="12" y="{(y0 + y1) / 2}" transform="rotate(-90 12 {(y0 + y1) / 2})" text-anchor="middle">'
           f'period jitter rms (ps)</text>']
    svg += [f'<text x="{X(k)}" y="{y1 + 14}" text-anchor="middle">{k}</text>' for k in range(STAGES + 1)]
    for k in range(5):
        v = top * k / 4
        svg.append(f'<text x="{x0 - 4}" y="{Y(v) + 4}" text-anchor="end">{v:.2f}</text>')
    from .. import cells
    for i, n in enumerate(dcd.buffers()):
        c = cells.get(n)
        for side in SIDES:
            pts = " ".join(f"{X(k):.1f},{Y(v):.1f}" for k, v in enumerate(lines[(n, side)]))
            dash = '' if side == "ours" else ' stroke-dasharray="5,3"'
            svg.append(f'<polyline points="{pts}" fill="none" stroke="{COLORS[i % len(COLORS)]}"{dash}/>')
        yl = y0 + 14 * (2 * i)
        svg += [f'<line x1="{x1 + 12}" y1="{yl}" x2="{x1 + 32}" y2="{yl}" stroke="{COLORS[i % len(COLORS)]}"/>',
                f'<text x="{x1 + 36}" y="{yl + 4}">{c.full_name}</text>',
                f'<line x1="{x1 + 12}" y1="{yl + 14}" x2="{x1 + 32}" y2="{yl + 14}" '
                f'stroke="{COLORS[i % len(COLORS)]}" stroke-dasharray="5,3"/>',
                f'<text x="{x1 + 36}" y="{yl + 18}">{c.kit_cell}</text>']
    svg.append(f'<text x="{x0}" y="12">{corner}, {RIPPLE * 1e3:g} mV ripple at {hz_label(hz)}</text>')
    return "\n".join(svg + ["</svg>"]) + "\n"
