"""`jlc cml-size`: size the CML cells by simulation of their schematics (written as source).

The schematics are written as source; their device roles are named by prefix (XRL loads,
XMP buffer pair, XMU upper (track) pairs, XMH the latch's hold pair, XML the lower pair,
XMT tails, XMR the bias diode).  The sizer rewrites w/l (and the mirrors' ng) per role in
memory, simulates the flip-flop as a divider over a band of clock rates and the buffer's
and latch's swing and tail at typ and slow, and keeps the point meeting the targets with
the most Q swing to spare at the target rates (then the smallest tail), or else the best
trade-off.  `--write` puts the chosen numbers into sizes.json and the
schematics (`--best` also when the targets are missed); a test checks that the
schematics carry the numbers of sizes.json.
"""
import itertools
import json
import re
from pathlib import Path

from .. import JlcError, paths, targets
from ..views.common import write_atomic
from . import HERE, NAMES, get
from . import benches
from .layout.block import finger_count
from .sim import CORNERS

SIZES_FILE = HERE / "sizes.json"
TAIL_MAX_UA = targets.limit("cml_tail")        # per stage, at every corner
SWING_MIN = targets.limit("cml_swing")         # single-ended, at typ and slow
TOGGLE_MIN = targets.target("cml_toggle").limits
RL_W = 0.5                 # rppd load width (um): sheet-limited, l sets the value
# the kit's rppd (resistors_mod.lib): R = sheet * l / (w + dw) + 2 ends * end / w, with
# dw the subcircuit's 0.006 um plus the r3_cmc model's xw 0.006 um and end = rzspec 35 ohm um
RPPD_SHEET, RPPD_DW, RPPD_END = 260.0, 0.012, 35.0
TOGGLE_BAND = (2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9, 10e9, 12e9)   # clock rates the divider must pass in order
REPORT = paths.ROOT / "reports" / "cml_sizing.md"
HEADROOM_CELLS = ("cml_buf", "cml_and2", "cml_xor2", "cml_mux2", "cml_latch", "cml_dff")
# role -> (device-name prefix, parameters the role sets)
# (the mirror's ng: its fingers, as the layout draws them; the model's current per um grows
# with finger width, so a one-finger w=9.6u tail carries about 25 % more than 4 x 2.4u)
ROLES = {"load": ("XRL", ("l",)), "pair": ("XMP", ("w",)), "upper": ("XMU", ("w",)), "hold": ("XMH", ("w",)),
         "lower": ("XML", ("w",)), "tail": ("XMT", ("w", "l", "ng")), "ref": ("XMR", ("w", "l", "ng"))}
UNIT = {"w": "u", "l": "u", "ng": ""}


def _par(line: str, par: str) -> float:
    return float(re.search(rf"\b{par}=([0-9.]+){UNIT[par]}", line).group(1))


def role_of(device: str) -> str | None:
    for role, (prefix, _) in ROLES.items():
        if device.upper().startswith(prefix):
            return role
    return None


def apply(text: str, sizes: dict) -> str:
    """The schematic text with each role's w/l set from `sizes` (um)."""
    out = []
    for line in text.splitlines():
        w = line.split()
        role = role_of(w[0]) if w else None
        if role:
            for par in ROLES[role][1]:
                val = sizes[role][par]
                line = re.sub(rf"\b{par}=[0-9.eu+-]+", f"{par}={val:g}{UNIT[par]}", line)
        out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def read(text: str) -> dict:
    """The role sizes a schematic carries (first device of each role)."""
    found = {}
    for line in text.splitlines():
        w = line.split()
        role = role_of(w[0]) if w else None
        if role and role not in found:
            found[role] = {p: _par(line, p) for p in ROLES[role][1]}
    return found


def mismatches(text: str, sizes: dict) -> list[str]:
    """Roles whose numbers in a schematic differ from `sizes` (every device, not just the first)."""
    bad = []
    for line in text.splitlines():
        w = line.split()
        role = role_of(w[0]) if w else None
        for par in ROLES[role][1] if role else ():
            got = _par(line, par)
            if got != sizes[role][par]:
                bad.append(f"{w[0]} {par}={got:g}{UNIT[par]}, sizes.json {sizes[role][par]:g}{UNIT[par]}")
    return bad


def sized_library(sizes: dict) -> str:
    return benches.library({n: apply(get(n).schematic.read_text(), sizes) for n in NAMES})


def evaluate(sizes: dict, work: Path, band: tuple = TOGGLE_BAND) -> dict:
    """Swing and tail of the buffer and latch, and the divider's toggle band, at typ and slow."""
    lib = sized_library(sizes)
    res = {}
    for c in CORNERS:
        sb = benches.static(get("cml_buf"), c, lib, work)
        sl = benches.static(get("cml_latch"), c, lib, work)
        tog = benches.toggle_band("cml_dff", lib, c, list(band), SWING_MIN, 1, work)
        res[c] = {"swing": min(sb.swing, sl.swing), "tail_ua": max(sb.tail_per_stage_ua, sl.tail_per_stage_ua),
                  "f_max": tog["f_max"], "toggle_swing": tog["at_max"]["swing"] if tog["at_max"] else 0.0,
                  "target_swing": at_target(tog["runs"], c)}
    res["meets"] = meets(res)
    return res


def at_target(runs: list, corner: str) -> float:
    """Q swing of the divider at the corner's target rate (0 if it does not divide there)."""
    r = next(r for r in runs if r["f_clk"] == TOGGLE_MIN[corner])
    return r["swing"] if r["divides"] else 0.0


def meets(res: dict) -> bool:
    return all(res[c]["swing"] >= SWING_MIN and res[c]["tail_ua"] <= TAIL_MAX_UA
               and res[c]["f_max"] >= TOGGLE_MIN[c] for c in CORNERS)


def line(sizes: dict, res: dict) -> str:
    return f"{json.dumps(sizes['_knobs'])}: " + ", ".join(
        f"{c.split('_')[0]} swing {res[c]['swing'] * 1e3:.0f} mV tail {res[c]['tail_ua']:.0f} uA "
        f"toggle {res[c]['f_max'] / 1e9:.0f} GHz" for c in CORNERS) + (
        f" MEETS (margin {margin(res) * 1e3:.0f} mV)" if res["meets"] else "")


def candidate(tail_ua: float, swing: float, upper_w: float, hold_w: float, lower_w: float,
              tail_l: float = 0.25, ref_w: float = 2.0) -> dict:
    """Role sizes from the design knobs: the tail mirrors IREF (same L as the diode, in
    the layout's fingers), the load sets the swing at the typical rppd sheet; the buffer
    pair (it drives the clock pairs) is as wide as the clock pair."""
    tail_w = _tw(tail_ua, {"w": ref_w})
    return {"load": {"l": _rl(swing, tail_ua)}, "pair": {"w": lower_w}, "upper": {"w": upper_w}, "hold": {"w": hold_w},
            "lower": {"w": lower_w}, "tail": {"w": tail_w, "l": tail_l, "ng": float(finger_count(tail_w, step=2))},
            "ref": {"w": ref_w, "l": tail_l, "ng": float(finger_count(ref_w))},
            "_knobs": {"tail_ua": tail_ua, "swing": swing, "upper_w": upper_w, "hold_w": hold_w,
                       "lower_w": lower_w, "tail_l": tail_l, "ref_w": ref_w}}


# Why these ranges (measured): the clock pair sits in triode (its gate common mode is the
# data's), so it steers the tail only partly and the stage swings well below the designed
# I*R; a large designed swing (0.72-0.78 V) gives the clock the amplitude to steer and still
# leaves >= 300 mV after the stage.  The hold pair only a little wider than the track pair
# (a wide one is slow at typ, too narrow a one loses the state at slow); the clock pair
# narrow (less load on the clock buffer).  The tail comes out below its design in the
# squeezed stack (its Vds under the diode's; more so at slow), hence designs up to 300 uA
# (the report's tail column is the measured one, which the limit applies to).  A wider
# diode (lower tail Vdsat) helps at slow, but the buffer's layout template draws its tail
# in at most 6 fingers (wider, the ring's top side lacks ties, LU.d1): ref_w 2.5 keeps a
# 300 uA tail at 6 x 2.5 um.
GRID = {"tail_ua": (280.0, 290.0, 300.0), "swing": (0.72, 0.78), "upper_w": (2.0,),
        "hold_w": (3.0, 3.5), "lower_w": (3.0, 4.0, 5.0), "tail_l": (0.18, 0.25), "ref_w": (2.5,)}


def _evaluate(knobs: tuple) -> tuple[dict, dict]:
    s = candidate(*knobs)
    work = paths.BUILD / "cml" / "size" / "_".join(f"{k:g}" for k in knobs)
    return s, evaluate(s, work)


def margin(res: dict) -> float:
    """Q swing above the floor at the target rates, at the worse corner (V): the meeting
    points are all at one band step, and a point that scrapes the floor there is lost to
    the first parasitic the layout adds."""
    return min(res[c]["target_swing"] for c in CORNERS) - SWING_MIN


def trade_off(res: dict) -> float:
    """How close to the toggle targets, at the worse of typ and slow (1 = met)."""
    return min(res[c]["f_max"] / TOGGLE_MIN[c] for c in CORNERS)


def search(jobs: int, log=print) -> tuple[dict, dict, list]:
    """Every grid point in parallel.  Among those meeting the targets the one with the most
    margin (below), then the smallest tail; if none does, the best trade-off among those keeping
    the swing and tail limits (the report says the targets are not met)."""
    from concurrent.futures import ProcessPoolExecutor
    knobs = list(itertools.product(*GRID.values()))
    log(f"{len(knobs)} candidates on {jobs} processes")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(_evaluate, knobs))
    for s, r in done:
        log("  " + line(s, r))
    ok = [d for d in done if d[1]["meets"]]
    if ok:
        best = max(ok, key=lambda d: (margin(d[1]), -d[0]["_knobs"]["tail_ua"]))
    else:
        legal = [d for d in done if all(d[1][c]["swing"] >= SWING_MIN and d[1][c]["tail_ua"] <= TAIL_MAX_UA
                                        for c in CORNERS)]
        if not legal:
            raise JlcError("cml", "no grid point keeps the swing and tail limits (see the lines above)")
        best = max(legal, key=lambda d: (trade_off(d[1]), -d[0]["_knobs"]["tail_ua"]))
    return best[0], best[1], done


def headrooms(sizes: dict, work: Path) -> dict:
    """Cell -> corner -> the tightest device's saturation margin (Vds - Vdsat)."""
    lib = sized_library(sizes)
    return {n: {c: benches.headroom(get(n), c, lib, work) for c in CORNERS} for n in HEADROOM_CELLS}


def committed(best: dict, res: dict, done: list) -> list[str]:
    """Where the committed sizing (sizes.json: what the schematics and the drawn blocks
    carry) stands in this run, when the search now prefers another point."""
    knobs = json.loads(SIZES_FILE.read_text())["_knobs"]
    if knobs == best["_knobs"]:
        return ["The chosen point is the committed sizing (src/jlc/cml/sizes.json)."]
    hit = next((r for s, r in done if s["_knobs"] == knobs), None)
    state = ("is not a point of this grid" if hit is None else
             f"{'meets' if hit['meets'] else 'does NOT meet'} the targets in this run, with "
             f"{margin(hit) * 1e3:.0f} mV of Q swing above the floor at the target rates (the chosen point: "
             f"{margin(res) * 1e3:.0f} mV): " + ", ".join(
                 f"{c} {hit[c]['swing'] * 1e3:.0f} mV / {hit[c]['tail_ua']:.0f} uA / {hit[c]['f_max'] / 1e9:g} GHz"
                 for c in CORNERS))
    return [f"**The committed sizing differs from the chosen point.** src/jlc/cml/sizes.json, which the "
            f"schematics, the drawn blocks and reports/cml.md carry, is {json.dumps(knobs)}: it {state}. "
            "`jlc cml-size --write` would move the schematics to the chosen point."]


def report(best: dict, res: dict, done: list, rooms: dict, alts: list | None = None) -> str:
    """reports/cml_sizing.md: the targets, the chosen point, its headroom, the whole grid."""
    k = best["_knobs"]
    out = ["# CML sizing (generated by `jlc cml-size`)", "",
           "Schematic level: the schematics (written as source) at each candidate's sizes, no layout "
           "parasitics. The drawn, extracted blocks are slower (their wiring capacitance on the "
           "latch outputs): their measured figures, against the same targets, are in reports/cml.md.", "",
           f"Targets: divider (jlc_cml_dff, QN fed back to D, clock from a jlc_cml_buf) toggling at "
           f"{TOGGLE_MIN[CORNERS[0]] / 1e9:g} GHz at typ and {TOGGLE_MIN[CORNERS[1]] / 1e9:g} GHz at slow, "
           f"tail at most {TAIL_MAX_UA:g} uA per stage, single-ended swing at least {SWING_MIN * 1e3:g} mV. "
           f"Toggle rate: the highest of {', '.join(f'{f / 1e9:g}' for f in TOGGLE_BAND)} GHz up to which "
           f"the divider divides at every rate with Q swinging at least {SWING_MIN * 1e3:g} mV.", "",
           f"**Targets {'met' if res['meets'] else 'NOT met'} at schematic level**: "
           f"{sum(r['meets'] for _, r in done)} of {len(done)} points of the grid "
           f"{json.dumps({g: list(v) for g, v in GRID.items()})} meet them.", "",
           "## Chosen point" + ("" if res["meets"] else " (best trade-off, not meeting the targets)"), "",
           f"Knobs: {json.dumps(k)} (widths and lengths in um, tail in uA, swing in V: the designed "
           f"tail times load; the measured swing is smaller, the clock pair does not steer all of the tail).", "",
           "| corner | swing (mV) | tail per stage (uA) | max toggle (GHz) | Q swing there (mV) | "
           "target (GHz) | Q swing at the target (mV) |",
           "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        r = res[c]
        out.append(f"| {c} | {r['swing'] * 1e3:.0f} | {r['tail_ua']:.0f} | {r['f_max'] / 1e9:g} | "
                   f"{r['toggle_swing'] * 1e3:.0f} | {TOGGLE_MIN[c] / 1e9:g} | {r['target_swing'] * 1e3:.0f} |")
    out += ["", *committed(best, res, done)]
    out += ["", "## Stack headroom at the chosen point", "",
            "Tightest device (Vds - Vdsat from the model, conducting devices, inputs at either level; "
            "negative = out of saturation).", "",
            "| cell | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n, by in rooms.items():
        out.append(f"| jlc_{n} | " + " | ".join(
            f"{h['margin'] * 1e3:+.0f} mV ({h['device']}: Vds {h['vds']:.3f}, Vdsat {h['vdsat']:.3f})"
            for h in (by[c] for c in CORNERS)) + " |")
    if alts is not None:
        out += [""] + alt_table(best, res, rooms, alts)[:-1]
        won = [p for p, r in alts if r["meets"]]
        out += ["", f"**An alternative latch meets the targets: {json.dumps(won)}.**" if won else
                "No alternative latch meets the targets: the stacked latch stays."]
    out += ["", "## Every grid point", "",
            "| tail (uA) | swing (V) | track w | hold w | clock w | tail l | diode w | " +
            " | ".join(f"{c.split('_')[0]} swing/tail/toggle" for c in CORNERS) + " |",
            "|---|---|---|---|---|---|---|" + "---|" * len(CORNERS)]
    for s, r in sorted(done, key=lambda d: (-trade_off(d[1]), d[0]["_knobs"]["tail_ua"])):
        q = s["_knobs"]
        out.append(f"| {q['tail_ua']:g} | {q['swing']:g} | {q['upper_w']:g} | {q['hold_w']:g} | {q['lower_w']:g} | "
                   f"{q['tail_l']:g} | {q['ref_w']:g} | "
                   + " | ".join(f"{r[c]['swing'] * 1e3:.0f} mV / {r[c]['tail_ua']:.0f} uA / "
                                f"{r[c]['f_max'] / 1e9:g} GHz" for c in CORNERS) + " |")
    return "\n".join(out) + "\n"


def write_schematics(sizes: dict) -> list[Path]:
    out = []
    for n in NAMES:
        p = get(n).schematic
        text = p.read_text()
        new = apply(text, sizes)
        if new != text:
            out.append(write_atomic(p, new))
    return out


# ---- latch topologies other than the stacked one (measured, reported side by side) ----
# Every one keeps the latch's ports, rppd loads, NMOS pairs and VBN-mirrored tails, and
# counts all the tails of a stage (T, T1..T4 are metered).  Why the stacked latch cannot
# be saturated: the clock pair's drain is the track (or hold) pair's source, and both
# gates sit at one common mode, so Vds(clock) = Vgs(clock) - Vgs(pair); saturation needs
# Vds >= Vgs - Vth, i.e. Vgs(pair) <= Vth -- a pair that does not conduct.
#   steal: no stack.  Track pair on tail T1, hold pair on tail T2, both always on; a
#          clock-driven NMOS from VDD to each tail node takes that tail's current away
#          (XMS1 gate CKN empties the track pair while CK is low, XMS2 gate CK the hold
#          pair while CK is high).
#   sf:    the stacked latch with the clock shifted down by NMOS source followers
#          (outputs T3/T4, their current sinks mirror VBN and count as the stage's tail).
#   cmr:   the stacked latch with the clock regenerated by an internal CML buffer whose
#          two loads hang from one common rppd: its common mode sits lower by I*R.
ALT_POINTS = (
    ("steal", {"track_ua": 150.0, "hold_ua": 120.0, "swing": 0.42, "upper_w": 3.0, "hold_w": 5.0, "steal_w": 16.0}),
    ("steal", {"track_ua": 150.0, "hold_ua": 90.0, "swing": 0.42, "upper_w": 3.0, "hold_w": 5.0, "steal_w": 16.0}),
    ("steal", {"track_ua": 150.0, "hold_ua": 120.0, "swing": 0.36, "upper_w": 2.0, "hold_w": 5.0, "steal_w": 16.0}),
    ("sf", {"tail_ua": 180.0, "swing": 0.42, "upper_w": 2.0, "hold_w": 5.0, "lower_w": 16.0, "sf_w": 10.0, "sf_ua": 30.0}),
    ("sf", {"tail_ua": 180.0, "swing": 0.38, "upper_w": 2.0, "hold_w": 5.0, "lower_w": 16.0, "sf_w": 20.0, "sf_ua": 30.0}),
    ("sf", {"tail_ua": 180.0, "swing": 0.42, "upper_w": 2.0, "hold_w": 5.0, "lower_w": 8.0, "sf_w": 10.0, "sf_ua": 30.0}),
    ("cmr", {"tail_ua": 200.0, "swing": 0.42, "upper_w": 2.0, "hold_w": 5.0, "lower_w": 4.0, "ck_ua": 80.0,
             "ck_swing": 0.4, "shift": 0.12, "ck_w": 3.0}),
    ("cmr", {"tail_ua": 200.0, "swing": 0.42, "upper_w": 2.0, "hold_w": 5.0, "lower_w": 8.0, "ck_ua": 80.0,
             "ck_swing": 0.4, "shift": 0.12, "ck_w": 3.0}),
    ("cmr", {"tail_ua": 200.0, "swing": 0.42, "upper_w": 2.0, "hold_w": 5.0, "lower_w": 8.0, "ck_ua": 80.0,
             "ck_swing": 0.4, "shift": 0.2, "ck_w": 3.0}),
)


def rppd_l(r: float, w: float = RL_W) -> float:
    """rppd length (um) for `r` ohms at width `w` (um), typical sheet."""
    return round((r - 2 * RPPD_END / w) * (w + RPPD_DW) / RPPD_SHEET, 2)


def _rl(swing: float, ua: float, w: float = RL_W) -> float:
    """rppd length for `swing` at `ua` (typical sheet)."""
    return rppd_l(swing / (ua * 1e-6), w)


def _tw(ua: float, ref: dict) -> float:
    """Mirror width for `ua` from the diode `ref`: whole layout fingers on the 0.01 um grid."""
    w = ref["w"] * ua * 1e-6 / benches.IREF
    nf = finger_count(w, step=2)        # as the layout draws a tail
    return round(round(w / nf, 2) * nf, 2)


def alt_latch(topo: str, k: dict, ref: dict) -> str:
    """The jlc_cml_latch subcircuit of topology `topo` sized by knobs `k` (same ports)."""
    nm = lambda n, d, g, s, w, l=0.13: f"{n} {d} {g} {s} VSS sg13_lv_nmos w={w:g}u l={l:g}u" + (
        f" ng={finger_count(w, step=2)}\n" if g == "VBN" else "\n")     # mirrors in layout fingers, as candidate()
    tl = ref["l"]
    main_ua = k["track_ua"] if topo == "steal" else k["tail_ua"]
    rl = _rl(k["swing"], main_ua)
    t = (f".subckt jlc_cml_latch D DN CK CKN Q QN VBN VDD VSS\n"
         f"XRL1 VDD Q VSS rppd w={RL_W:g}u l={rl:g}u\nXRL2 VDD QN VSS rppd w={RL_W:g}u l={rl:g}u\n")
    if topo == "steal":
        t += (nm("XMU1", "QN", "D", "T1", k["upper_w"]) + nm("XMU2", "Q", "DN", "T1", k["upper_w"])
              + nm("XMH3", "QN", "Q", "T2", k["hold_w"]) + nm("XMH4", "Q", "QN", "T2", k["hold_w"])
              + nm("XMS1", "VDD", "CKN", "T1", k["steal_w"]) + nm("XMS2", "VDD", "CK", "T2", k["steal_w"])
              + nm("XMT1", "T1", "VBN", "VSS", _tw(k["track_ua"], ref), tl)
              + nm("XMT2", "T2", "VBN", "VSS", _tw(k["hold_ua"], ref), tl))
        return t + ".ends\n"
    ck, ckn = {"sf": ("T3", "T4"), "cmr": ("CKI", "CKIN")}[topo]
    t += (nm("XMU1", "QN", "D", "X1", k["upper_w"]) + nm("XMU2", "Q", "DN", "X1", k["upper_w"])
          + nm("XMH3", "QN", "Q", "X2", k["hold_w"]) + nm("XMH4", "Q", "QN", "X2", k["hold_w"])
          + nm("XML1", "X1", ck, "T", k["lower_w"]) + nm("XML2", "X2", ckn, "T", k["lower_w"])
          + nm("XMT", "T", "VBN", "VSS", _tw(k["tail_ua"], ref), tl))
    if topo == "sf":
        t += (nm("XMF1", "VDD", "CK", "T3", k["sf_w"]) + nm("XMF2", "VDD", "CKN", "T4", k["sf_w"])
              + nm("XMTF1", "T3", "VBN", "VSS", _tw(k["sf_ua"], ref), tl)
              + nm("XMTF2", "T4", "VBN", "VSS", _tw(k["sf_ua"], ref), tl))
    else:
        rc = _rl(k["ck_swing"], k["ck_ua"])
        # the common-mode resistor carries the whole buffer current: I * R = shift
        rcm = rppd_l(k["shift"] / (k["ck_ua"] * 1e-6), 1.0)
        t += (nm("XMC1", "CKIN", "CK", "T3", k["ck_w"]) + nm("XMC2", "CKI", "CKN", "T3", k["ck_w"])
              + f"XRC1 VC CKI VSS rppd w={RL_W:g}u l={rc:g}u\nXRC2 VC CKIN VSS rppd w={RL_W:g}u l={rc:g}u\n"
              + f"XRCM VDD VC VSS rppd w=1u l={rcm:g}u\n"
              + nm("XMTC", "T3", "VBN", "VSS", _tw(k["ck_ua"], ref), tl))
    return t + ".ends\n"


def evaluate_alt(point: tuple, base: dict, work: Path, band: tuple = TOGGLE_BAND) -> dict:
    """Swing, tail per stage (all its tails), toggle band and the latch's and flip-flop's
    tightest saturation margin of one alternative latch, the other cells at `base` sizes."""
    topo, k = point
    lib = benches.library({n: apply(get(n).schematic.read_text(), base) for n in NAMES}
                          | {"cml_latch": alt_latch(topo, k, base["ref"])})
    res = {}
    for c in CORNERS:
        sb = benches.static(get("cml_buf"), c, lib, work)
        sl = benches.static(get("cml_latch"), c, lib, work)
        tog = benches.toggle_band("cml_dff", lib, c, list(band), SWING_MIN, 1, work)
        rooms = [benches.headroom(get(n), c, lib, work) for n in ("cml_latch", "cml_dff")]
        res[c] = {"swing": min(sb.swing, sl.swing), "tail_ua": max(sb.tail_per_stage_ua, sl.tail_per_stage_ua),
                  "f_max": tog["f_max"], "toggle_swing": tog["at_max"]["swing"] if tog["at_max"] else 0.0,
                  "room": min(rooms, key=lambda h: h["margin"])}
    res["meets"] = meets(res)
    return res


def _evaluate_alt(job: tuple) -> tuple:
    point, base = job
    work = paths.BUILD / "cml" / "size" / ("alt_" + point[0] + "_" + "_".join(f"{v:g}" for v in point[1].values()))
    return point, evaluate_alt(point, base, work)


def alternatives(base: dict, jobs: int, log=print) -> list:
    """Every ALT_POINTS latch, measured like the grid (with the other cells at `base`)."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(_evaluate_alt, [(p, base) for p in ALT_POINTS]))
    for (topo, k), r in done:
        log(f"  {topo} {json.dumps(k)}: " + ", ".join(
            f"{c.split('_')[0]} {r[c]['f_max'] / 1e9:g} GHz {r[c]['tail_ua']:.0f} uA {r[c]['swing'] * 1e3:.0f} mV "
            f"margin {r[c]['room']['margin'] * 1e3:+.0f} mV" for c in CORNERS) + (" MEETS" if r["meets"] else ""))
    return done


def alt_table(best: dict, res: dict, rooms: dict, alts: list) -> list[str]:
    """Report lines: the stacked chosen point and every alternative, topology vs toggle,
    tail per stage, swing and the tightest margin (latch and flip-flop) at typ and slow."""
    out = ["## Latch topologies", "",
           "The stacked latch (chosen point above) against latches without a stacked clock pair or with a "
           "lowered clock common mode, each with the other cells at the chosen sizes. Tail: every tail of "
           "one stage (the latch's own, clock followers or clock buffer included), the larger of the "
           "buffer's and the latch's; swing: the smaller of the two. Margin: the tightest "
           "Vds - Vdsat in jlc_cml_latch and jlc_cml_dff (conducting devices, inputs at either level).", "",
           "| topology | knobs | " + " | ".join(f"{c.split('_')[0]} toggle / tail / swing / margin" for c in CORNERS)
           + " | meets |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    fmt = lambda r, h: (f"{r['f_max'] / 1e9:g} GHz / {r['tail_ua']:.0f} uA / {r['swing'] * 1e3:.0f} mV / "
                        f"{h['margin'] * 1e3:+.0f} mV ({h['device']})")
    worst = lambda c: min((rooms[n][c] for n in ("cml_latch", "cml_dff")), key=lambda h: h["margin"])
    out.append(f"| stacked | {json.dumps(best['_knobs'])} | "
               + " | ".join(fmt(res[c], worst(c)) for c in CORNERS) + f" | {'yes' if res['meets'] else 'no'} |")
    for (topo, k), r in alts:
        out.append(f"| {topo} | {json.dumps(k)} | " + " | ".join(fmt(r[c], r[c]["room"]) for c in CORNERS)
                   + f" | {'yes' if r['meets'] else 'no'} |")
    return out + [""]
