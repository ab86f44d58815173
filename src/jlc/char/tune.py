"""Size the clock buffers on the bench the Liberty uses: extracted netlist, input edges shaped
by the pre-driver, every point at its index slew (char/liberty.py), and on the chains of
reports/matching.md (char/dcd.py).

`jlc tune-clkbuf DRIVE` keeps the schematic's fingers and gate lengths and searches the four
per-finger widths.  Each candidate is drawn and extracted by Magic, swept over the region a
clock tree uses (input slew index 0..REGION[0]-1 x load index 0..REGION[1]-1 of the cell's
own axes) at every Liberty corner, and run as eight-stage chains at 1 GHz (light, nominal
and heavy wires) at the chain corners.  Every figure over its limit is a residual; the
search minimises the worst, plus a penalty where the delay at the kit's mid table point is
more than KIT_MARGIN x the kit's buf_N.  Each iteration measures one step of each width
(finite differences), solves the linear model's minimax within TRUST and measures that step
and half of it: a fixed count of iterations, candidates in parallel, each in a build folder
of its own.  The result is written as the cell's schematic (src/jlc/cells/clkbuf_N.spice),
the one place its sizes are, which the layout reads.
"""
import json
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import spec, targets
from .. import template as T

CORNERS = spec.used("liberty")
REGION = targets.SKEW_REGION                  # slew and load indices a tree's buffers run at
MID = targets.KIT_MID                         # the kit's mid table point (7 x 7)
KIT_MARGIN = targets.limit("clkbuf_kit_delay", CORNERS[0])   # delay at MID / the kit's buf_N
DELAY_WEIGHT = 1 / 0.02   # the delay above KIT_MARGIN, in the skew limit's units
# sizes: [f1, wn1, wp1, f2, wn2, wp2, ln1, lp1] (cells/clkbuf.py)


def prepare_here() -> None:
    """In this process's JLC_BUILD: the pre-driver drawn and calibrated at every corner."""
    from ..cells import get
    from ..flow import magic
    from . import waveform
    magic.draw(get("inv_4"))
    for c in CORNERS:
        waveform.calibrate(c)


def prepared() -> Path:
    """A build folder with the pre-driver drawn and calibrated, made once (build/tune/base)."""
    from .. import paths
    base = paths.BUILD / "tune" / "base"
    if not all((base / "char" / f"waveform_{c}.json").exists() for c in CORNERS):
        base.mkdir(parents=True, exist_ok=True)
        subprocess.run([sys.executable, "-m", "jlc.char.tune", "--prep"], env=dict(os.environ, JLC_BUILD=str(base)),
                       check=True, stdin=subprocess.DEVNULL)
    return base


def kit_mid(drive: int) -> dict:
    """The kit buf_N's delay and energy at MID, per corner (targets.mid_point)."""
    from ..views import libparse as lp
    return {c: targets.mid_point(lp.kit_text(c), f"sg13g2_buf_{drive}") for c in CORNERS}


def evaluate_here(drive: int, sizes: list) -> dict:
    """In this process (its JLC_BUILD, prepared): draw, extract, sweep the region, run the
    chains.  Per corner: the signed skew (tpLH - tpHL) / mean at each region point, its worst
    magnitude, the mean delay and the internal energy per transition at MID, the chains' DCD."""
    from .. import paths
    from ..cells import clkbuf
    from ..flow import magic
    from . import dcd
    from . import liberty as L
    cell = clkbuf.clkbuf(drive, tuple(sizes))
    magic.draw(cell)
    arc = L.arcs(cell)[0]
    out = {}
    for c in CORNERS:
        vdd = spec.corner(c).vdd
        sw = {r: L.characterize_arc(cell, arc, r, c, region=REGION) for r in (True, False)}
        rise, fall = sw[True].points, sw[False].points
        signed = {f"{i},{j}": (rise[i, j].delay - fall[i, j].delay) / ((rise[i, j].delay + fall[i, j].delay) / 2)
                  for i, j in sorted(rise)}
        e = L.cycle_energy(vdd, sw[True].loads[MID[1]], rise[MID], fall[MID], "rise", []) / 2
        out[c] = {"worst": max(map(abs, signed.values())), "signed": signed,
                  "delay": (rise[MID].delay + fall[MID].delay) / 2, "energy": e}
        if c in spec.used("matching"):
            chain = dcd.ours(cell.name)
            # the last measured cycle, settled or not: a far-off candidate still ranks
            out[c]["dcd"] = {w: dcd.simulate(chain, w, c, dcd.F_NOM, paths.cell_dir(cell.full_name) / "dcd").dcds[-1]
                             for w in dcd.WIRE}
    return out


def evaluate(drive: int, sizes: list, scratch: Path, base: Path) -> dict:
    scratch.mkdir(parents=True, exist_ok=True)
    shutil.copytree(base / "char", scratch / "char", dirs_exist_ok=True)
    shutil.copytree(base / "cells" / "jlc_inv_4", scratch / "cells" / "jlc_inv_4", dirs_exist_ok=True)
    env = dict(os.environ, JLC_BUILD=str(scratch))
    # to its end, no limit in seconds (flow/run.py says why)
    p = subprocess.run([sys.executable, "-m", "jlc.char.tune", "--eval", str(drive), json.dumps(sizes)],
                       env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode:
        return {"error": p.stderr.strip().splitlines()[-1:] or ["failed"]}
    return json.loads(p.stdout)


def residuals(res: dict) -> list[float]:
    """Each figure over its limit, signed (|r| <= 1 everywhere: every target met): the skew
    at each region point of every corner, the chains' DCD at their corners."""
    out = []
    for c in CORNERS:
        out += [v / targets.limit("clkbuf_skew_liberty", c) for v in res[c]["signed"].values()]
        out += [v / targets.limit("chain_dcd", c) for v in res[c].get("dcd", {}).values()]
    return out


def delay_over(res: dict, kit: dict) -> float:
    """How far the delay at MID is above KIT_MARGIN x the kit's, at the worst corner."""
    return max(res[c]["delay"] / kit[c]["delay"] for c in CORNERS) - KIT_MARGIN


def score(res: dict, kit: dict) -> float:
    """The worst residual, plus the delay at MID above KIT_MARGIN x the kit's (in the skew
    limit's units).  Energy is not in it: our extracted cells carry the taller template's
    wiring (jlc_inv_1, the kit inv_1's own devices, reads 1.4x the kit's energy), so no sizing
    brings a buffer within 10 % of the kit's energy short of a drive it could not keep."""
    if "error" in res:
        return 99.0
    return max(map(abs, residuals(res))) + max(0.0, delay_over(res, kit)) * DELAY_WEIGHT


def summary(res: dict, kit: dict) -> str:
    if "error" in res:
        return f"error {res['error']}"
    return "; ".join(f"{c.split('_')[0]} skew {res[c]['worst']:.2%} "
                     + "".join(f"{w[0]}{v:+.2%} " for w, v in res[c].get("dcd", {}).items())
                     + f"delay {res[c]['delay'] / kit[c]['delay']:.2f}x energy {res[c]['energy'] / kit[c]['energy']:.2f}x"
                     for c in CORNERS)


# The continuous knobs (sizes index -> least, most, finite-difference step): the per-finger
# widths.  Fingers and gate lengths (on a 0.01 um grid: a gate's edges stay on the 0.005 um
# manufacturing grid) are chosen by the caller.
KNOBS = {1: (0.30, T.WN_MAX, 0.04), 2: (0.30, T.WP_MAX, 0.04), 4: (0.30, T.WN_MAX, 0.04),
         5: (0.30, T.WP_MAX, 0.04)}
TRUST = 0.12              # um: the largest change of one width per iteration
SEARCH = 4000             # model evaluations of one minimax solve (a count)


def _model_worst(r0, J, dx, d0, Jd):
    r = [a + sum(j * x for j, x in zip(row, dx)) for a, row in zip(r0, J)]
    d = d0 + sum(j * x for j, x in zip(Jd, dx))
    return max(map(abs, r)) + max(0.0, d) * DELAY_WEIGHT


def solve(r0: list, J: list, d0: float, Jd: list, lo: list, hi: list, seed: int = 1) -> list:
    """The step dx (lo <= dx <= hi) minimising the linear model's score: a pattern search
    along the axes and along fixed pseudo-random directions, its step halved when neither
    helps; SEARCH evaluations.  The model is convex, so it finds the minimum's region."""
    import random
    rnd = random.Random(seed)
    n = len(lo)
    dx, best = [0.0] * n, _model_worst(r0, J, [0.0] * n, d0, Jd)
    step = max(hi[k] - lo[k] for k in range(n)) / 4
    dirs = [[1.0 if i == k else 0.0 for i in range(n)] for k in range(n)]
    dirs += [[rnd.uniform(-1, 1) for _ in range(n)] for _ in range(4 * n)]
    evals = 0
    while evals < SEARCH and step > 1e-4:
        moved = False
        for d in dirs:
            for sgn in (1, -1):
                cand = [min(hi[k], max(lo[k], dx[k] + sgn * step * d[k])) for k in range(n)]
                v = _model_worst(r0, J, cand, d0, Jd)
                evals += 1
                if v < best - 1e-9:
                    dx, best, moved = cand, v, True
        if not moved:
            step /= 2
    return dx


def tune(drive: int, start: list, iters: int = 4, jobs: int = 0, log=print, knobs=KNOBS) -> tuple[list, dict, list]:
    """Model-based search over the widths (`knobs`) at the start's fingers and lengths: each
    iteration measures the sizes and one step of each knob (a finite-difference Jacobian of
    every residual), solves the linear model's minimax within TRUST, and measures that step
    and half of it; the best measured so far goes on.  `iters` iterations (a count)."""
    jobs = jobs or len(os.sched_getaffinity(0))
    tmp = Path(tempfile.mkdtemp(prefix="jlc_tune_"))
    base = prepared()
    kit = kit_mid(drive)
    x = list(start)
    n_run = [0]

    def run(cands: list) -> list:
        with ThreadPoolExecutor(jobs) as pool:
            res = list(pool.map(lambda k: evaluate(drive, cands[k], tmp / f"r{n_run[0]}_{k}", base),
                                range(len(cands))))
        n_run[0] += 1
        return res

    keys = list(knobs)
    history = []
    x_res = None
    for it in range(iters):
        pert = []
        for i in keys:
            lo, hi, h = knobs[i]
            c = list(x)
            c[i] = T.snap(c[i] + h if c[i] + h <= hi else c[i] - h)
            pert.append(c)
        got = run(([x] if x_res is None else []) + pert)
        if x_res is None:
            x_res, got = got[0], got[1:]
            history.append((list(x), score(x_res, kit)))
            log(f"start {x}: {score(x_res, kit):.3f} {summary(x_res, kit)}")
        if "error" in x_res:
            raise RuntimeError(f"clkbuf_{drive} {x}: {x_res['error']}")
        r0, d0 = residuals(x_res), delay_over(x_res, kit)
        J, Jd = [[0.0] * len(keys) for _ in r0], [0.0] * len(keys)
        for k, (i, c, r) in enumerate(zip(keys, pert, got)):
            if "error" in r:
                continue
            dv = c[i] - x[i]
            for m, v in enumerate(residuals(r)):
                J[m][k] = (v - r0[m]) / dv
            Jd[k] = (delay_over(r, kit) - d0) / dv
        lo = [max(knobs[i][0] - x[i], -TRUST) for i in keys]
        hi = [min(knobs[i][1] - x[i], TRUST) for i in keys]
        dx = solve(r0, J, d0, Jd, lo, hi, seed=it + 1)
        cands = []
        for f in (1.0, 0.5):
            c = list(x)
            for k, i in enumerate(keys):
                c[i] = T.snap(round((x[i] + f * dx[k]) / 0.01) * 0.01)
            if c != x and c not in cands:
                cands.append(c)
        pred = _model_worst(r0, J, dx, d0, Jd)
        res = run(cands) if cands else []
        for c, r in zip(cands, res):
            history.append((c, score(r, kit)))
            log(f"  iter {it}: {c}: {score(r, kit):.3f} (model {pred:.3f}) {summary(r, kit)}")
        better = [(score(r, kit), c, r) for c, r in zip(cands, res) if score(r, kit) < score(x_res, kit)]
        if not better:
            log(f"iter {it}: no measured step beat {score(x_res, kit):.3f}; stop")
            break
        _, x, x_res = min(better, key=lambda b: b[0])
        log(f"iter {it}: best {x}: {score(x_res, kit):.3f} {summary(x_res, kit)}")
    shutil.rmtree(tmp, ignore_errors=True)
    return x, x_res, history


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    if argv[:1] == ["--prep"]:
        prepare_here()
        return 0
    if argv[:1] == ["--eval"]:
        print(json.dumps(evaluate_here(int(argv[1]), json.loads(argv[2]))))
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
