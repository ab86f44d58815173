"""Size the clock buffers for equal tpLH and tpHL by simulation on the extracted netlist.

`jlc tune-clkbuf DRIVE` searches the four per-finger widths (stage-1 and stage-2 Wn, Wp)
and the stage-1 NMOS length by coordinate descent: each candidate is drawn and extracted by Magic and run through
the skew bench at typ and slow; the objective is the worst skew over both corners.
Candidates run in parallel, each in a build folder of its own.  The result goes to
src/jlc/cells/clkbuf_sizes.json, which the cells read, and to reports/clkbuf_tuning.md.
"""
import json
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import template as T

SIZES_FILE = Path(__file__).resolve().parents[1] / "cells" / "clkbuf_sizes.json"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")


def evaluate_here(drive: int, sizes: list) -> dict:
    """In this process (its JLC_BUILD): draw, extract, measure; worst skew per corner."""
    from ..cells import clkbuf
    from ..flow import magic
    from . import skew
    cell = clkbuf.clkbuf(drive, tuple(sizes))
    magic.draw(cell)
    out = {}
    for c in CORNERS:
        pts = skew.measure(cell, drive, c)
        out[c] = {"worst": max(p.skew for p in pts),
                  "diff_ps": [round((p.tplh - p.tphl) * 1e12, 2) for p in pts]}
    return out


def evaluate(drive: int, sizes: list, scratch: Path) -> dict:
    scratch.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, JLC_BUILD=str(scratch))
    # to its end, no limit in seconds (flow/run.py says why)
    p = subprocess.run([sys.executable, "-m", "jlc.char.tune", "--eval", str(drive), json.dumps(sizes)],
                       env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if p.returncode:
        return {"error": p.stderr.strip().splitlines()[-1:] or ["failed"]}
    return json.loads(p.stdout)


def score(res: dict) -> float:
    return max(res[c]["worst"] for c in CORNERS) if "error" not in res else 9.9


# sizes index -> (least, most, step scale): widths within the template; the stage-1 NMOS
# length from the kit's minimum up to 0.25 um, in quarter steps (L acts about 4x as hard)
KNOBS = {1: (0.30, T.WN_MAX, 1.0), 2: (0.30, T.WP_MAX, 1.0), 4: (0.30, T.WN_MAX, 1.0),
         5: (0.30, T.WP_MAX, 1.0), 6: (T.GAT_L, 0.25, 0.25)}


def tune(drive: int, start: list, steps=(0.08, 0.04, 0.02), jobs: int = 0, log=print) -> tuple[list, dict, list]:
    """Coordinate descent over sizes[1,2,4,5,6] (wn1, wp1, wn2, wp2, ln1) within the template."""
    start = list(start) + [T.GAT_L] * (7 - len(start))      # older entries: minimum length
    jobs = jobs or len(os.sched_getaffinity(0))
    tmp = Path(tempfile.mkdtemp(prefix="jlc_tune_"))
    best, n = list(start), 0
    best_res = evaluate(drive, best, tmp / "start")
    history = [(list(best), score(best_res))]
    log(f"start {best}: worst skew {score(best_res):.2%}")
    for step in steps:
        improved = True
        while improved:
            improved = False
            cands = []
            for i, (lo, hi, scale) in KNOBS.items():
                for sgn in (-1, 1):
                    c = list(best)
                    c[i] = T.snap(min(hi, max(lo, c[i] + sgn * step * scale)))
                    if c != best and c not in cands:
                        cands.append(c)
            with ThreadPoolExecutor(jobs) as pool:
                results = list(pool.map(lambda k: evaluate(drive, cands[k], tmp / f"c{n}_{k}"), range(len(cands))))
            n += 1
            for c, r in zip(cands, results):
                history.append((c, score(r)))
                if score(r) < score(best_res) - 1e-4:
                    best, best_res, improved = c, r, True
            log(f"step {step}: best {best}: worst skew {score(best_res):.2%}")
    return best, best_res, history


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    if argv[:1] == ["--eval"]:
        print(json.dumps(evaluate_here(int(argv[1]), json.loads(argv[2]))))
        return 0
    return 2


if __name__ == "__main__":
    sys.exit(main())
