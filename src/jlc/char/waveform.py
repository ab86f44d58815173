"""Input edges shaped by a real pre-driver, as the kit's tables are (a linear ramp reads
5-21 % fast here, see ../shared/notes/toolchain.md).

The pre-driver is our extracted jlc_inv_4, m copies in parallel; its load capacitor sets the
edge.  For each corner and edge direction a single ngspice run sweeps that capacitor on one
copy alone: `load_for` reads it back as the load one copy drives to make a slew (log-log),
the characterization's first guess and its correction step (char/liberty.py).
"""
import hashlib
import json
import math
from pathlib import Path

from .. import JlcError, paths, spec
from ..cells import get
from ..flow import ngspice
from ..views.common import write_atomic
from .function import header, pex_netlist

PRE = "jlc_inv_4"
SWEEP = [1e-16 * 10 ** (k / 8) for k in range(0, 40)]   # 0.1 fF .. 7.5 pF


def _deck(corner: str, dut_rise: bool) -> tuple[str, float]:
    head, vdd = header(pex_netlist(get(PRE)), corner)
    v0, v1 = (vdd, 0) if dut_rise else (0, vdd)      # the pre-driver inverts
    lines = [head, ngspice.LTE, f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VIN in 0 PWL(0 {v0} 0.1n {v0} 0.12n {v1})",
             f"XPRE in a VDD VSS {PRE}", "CPRE a 0 1f",
             ".control", "set noaskquit"]
    edge = "rise" if dut_rise else "fall"
    for k, c in enumerate(SWEEP):
        # the pre-driver is about 1 kOhm: the edge lasts some R C, and the error control
        # (ngspice.LTE) steps through it under a largest step of a hundredth of the span
        t_end = 0.6e-9 + 4e3 * c
        lines += [f"alter cpre = {c:.4e}", f"tran {t_end / 100:.3e} {t_end:.3e}",
                  f"meas tran t20 when v(a)={vdd * spec.threshold('slew_lower') / 100} {edge}=1",
                  f"meas tran t80 when v(a)={vdd * spec.threshold('slew_upper') / 100} {edge}=1",
                  f"echo JLC_SLEW {k} $&t20 $&t80"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def calibrate(corner: str) -> dict:
    """{'rise': [(C, slew)], 'fall': [...]} for the pre-driver at `corner` (cached under the
    hash of its two decks and the pre-driver's netlist: a changed deck, model option or
    netlist calibrates again, never reuses a curve it did not make)."""
    cache = paths.BUILD / "char" / f"waveform_{corner}.json"
    key = hashlib.sha256("".join(_deck(corner, r)[0] + pex_netlist(get(PRE)).read_text()
                                 for r in (True, False)).encode()).hexdigest()
    if cache.exists():
        got = json.loads(cache.read_text())
        if got.get("key") == key:
            return {edge: [tuple(p) for p in got[edge]] for edge in ("rise", "fall")}
    out = {edge: sweep(corner, edge == "rise", paths.BUILD / "char" / "waveform") for edge in ("rise", "fall")}
    write_atomic(cache, json.dumps(out | {"key": key}))     # xdist workers may calibrate a corner at once
    return out


def read_wrdata(path: Path, width: int | None = None, header: bool = False) -> list[list[float]]:
    """Every row of an ngspice `wrdata` file as numbers: `width` of them on each line (None:
    as many as on the first row), after one line of vector names where `header` (ngspice's
    wr_vecnames).  Blank lines are skipped; any other line that is not that many numbers is
    a JlcError naming the file and the line, and so are a missing file and a file with no
    row: a waveform read in part gives numbers from a part, never a result."""
    path = Path(path)
    if not path.is_file():
        raise JlcError(None, f"no waveform file {path}")
    lines = path.read_text(errors="replace").split("\n")
    rows, first = [], 1
    if header:
        if not lines[0].split() or _numbers(lines[0]) is not None:
            raise JlcError(None, f"{path}:1: no line of vector names (wr_vecnames): {lines[0][:80]!r}")
        first = 2
    for n, line in enumerate(lines[first - 1:], first):
        if not line.strip():
            continue
        v = _numbers(line)
        want = width if width is not None else (len(rows[0]) if rows else None)
        if v is None or (want is not None and len(v) != want):
            raise JlcError(None, f"{path}:{n}: not a waveform row of {want or 'some'} numbers: {line.strip()[:80]!r}")
        rows.append(v)
    if not rows:
        raise JlcError(None, f"{path}: no waveform row")
    return rows


def _numbers(line: str) -> list[float] | None:
    try:
        return [float(x) for x in line.split()]
    except ValueError:
        return None


def sweep(corner: str, dut_rise: bool, work: Path) -> list:
    """[(C, 20-80 % slew)] of one edge, simulated in `work`; every point or an error."""
    edge = "rise" if dut_rise else "fall"
    deck, _ = _deck(corner, dut_rise)
    text = ngspice.simulate_text(PRE, deck, work, f"{corner}_{edge}")
    return sorted(slew_points(text, work / f"{corner}_{edge}.log"))


def slew_points(text: str, log: Path) -> list:
    """[(C, slew)] from the JLC_SLEW lines of the sweep's output `text` (kept as `log`): each
    one 'JLC_SLEW k t20 t80' of a sweep index not seen before, every index once; otherwise a
    JlcError naming the log (and the line)."""
    pts = {}
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("JLC_SLEW"):
            f = line.split()
            v = _numbers(" ".join(f[2:])) if len(f) == 4 and f[0] == "JLC_SLEW" and f[1].isdigit() else None
            if v is None or int(f[1]) >= len(SWEEP) or int(f[1]) in pts:
                raise JlcError(PRE, f"{log}:{n}: JLC_SLEW line does not parse: {line.strip()!r}")
            pts[int(f[1])] = (SWEEP[int(f[1])], abs(v[1] - v[0]))
    if len(pts) != len(SWEEP):
        raise JlcError(PRE, f"{log}: pre-driver calibration: {len(pts)} of {len(SWEEP)} JLC_SLEW points")
    return list(pts.values())


def load_for(curve: list, slew: float) -> float:
    """The load (F) one pre-driver copy drives to make a 20-80 % `slew` (s): log-log
    interpolation on the sweep, its end segments extended beyond it (a guess, which the
    characterization corrects from the slew it measures)."""
    pts = [(math.log(c), math.log(s)) for c, s in curve if s > 0]
    y = math.log(slew)
    k = 0
    while k < len(pts) - 2 and y > pts[k + 1][1]:
        k += 1
    (c0, s0), (c1, s1) = pts[k], pts[k + 1]
    if s1 <= s0:
        raise ValueError(f"pre-driver sweep not monotonic near {math.exp(s0):.3g} s")
    return math.exp(c0 + (y - s0) / (s1 - s0) * (c1 - c0))
