"""The CML blocks drawn on the block template (rules.py), sizes from their schematics:
jlc_cml_bias, jlc_cml_buf, the stacked blocks (and2, xor2, mux2, latch: build_stacked)
and the flip-flop (two latch copies, build_dff).  All: NMOS devices inside one p+ ring
tied to VSS (contacted on the bottom and sides, Metal1 U), rppd loads above the ring,
signal pins on Metal2 at the block edge or on Metal1 between the ring and the resistors
(the dff's clock and VBN: Metal1 at its bottom edge)."""
from dataclasses import dataclass

from ... import JlcError
from ... import template as T
from ...geometry import Rect
from . import geom as G
from . import rules as R
from .. import get
from .block import Block, Port, devices, fingers, on_grid

PAD_HALF = R.PAD_M1[0] / 2
SIDE = R.RING_C + R.RING_CLEAR + R.PAD_X + PAD_HALF    # ring edge to a row's Activ


def pair_nets(k: int, ga: str = "A", gb: str = "AN", da: str = "ZN", db: str = "Z",
              s: str = "T") -> list[str]:
    """ABBA x k: gates A B B A ..., contacts between them: the source s between unlike
    gates, the drain of the like pair between like gates (da for ga, db for gb).  Common
    centroid: both devices see the same gradient, the matching the specification asks.  The end columns
    are A's drains: A's drain carries more diffusion than B's (quad_nets evens that)."""
    gates = [ga, gb, gb, ga] * k
    drain = {ga: da, gb: db}
    nets = [drain[gates[0]]]
    for g, nxt in zip(gates, gates[1:] + [None]):
        nets += [g, s if nxt is not None and nxt != g else drain[g]]
    return nets


def quad_nets(k: int, ga: str = "A", gb: str = "AN", da: str = "ZN", db: str = "Z",
              s: str = "T") -> list[str]:
    """(A A B B B B A A) x k, four fingers a device per unit, each finger pair sharing its
    drain: S A DA A S B DB B S B DB B S A DA A S.  Common centroid, sources at the ends and
    both drains on as many inner columns: the two outputs carry the same junction, so the
    halves' delays match (pair_nets puts 1.8 x the drain area on A's drain in a
    two-finger pair)."""
    unit = [s, ga, da, ga, s, gb, db, gb, s, gb, db, gb, s, ga, da, ga]
    return unit * k + [s]


def alternate(nf: int, gate: str, source: str, drain: str) -> list[str]:
    nets = [source]
    for k in range(nf):
        nets += [gate, drain if k % 2 == 0 else source]
    return nets


def build_buf() -> Block:
    d = devices("cml_buf")
    mp1, mp2, mt, rl1, rl2 = (d[k] for k in ("MP1", "MP2", "MT", "RL1", "RL2"))
    if (mp1.w, mp1.l) != (mp2.w, mp2.l) or rl1.l != rl2.l or rl1.w != rl2.w:
        raise JlcError("jlc_cml_buf", "the two halves of the schematic differ in size")
    if rl1.w != R.RES_W:
        raise JlcError("jlc_cml_buf", f"rppd width {rl1.w} is not the block template's {R.RES_W}")
    nfp, wp = fingers(mp1, step=4)
    nft, wt = fingers(mt, step=2)     # VSS at both ends: the T trunk stays inside
    pair = G.MosRow(quad_nets(nfp // 4), wp, mp1.l, 0, 0, {"A": ("up", "left"), "AN": ("down", "right")})
    tail = G.MosRow(alternate(nft, "VBN", "VSS", "T"), wt, mt.l, 0, 0, {"VBN": ("down", "left")})
    # the AN pad sits on the T trunk's level: beyond the tail's T columns
    t_far = (tail.cols("T")[-1] - tail.x1 / 2) + 2 * (G.HV + T.V1_ENDCAP) + T.M2_S
    need = on_grid(max(0.0, t_far - (pair.x1 / 2 + R.PAD_X)) + 0.005)
    if need > 0.005:
        pair.combs["AN"] = ("down", "right", need)
    inner = max(pair.x1 + 2 * (pair.reach_x()[1] - pair.x1 - PAD_HALF - R.PAD_X), tail.x1) + 2 * SIDE
    width = on_grid(inner)
    cx = width / 2
    # rows: tail at the bottom (comb below), the pair above it (B comb below, A comb above)
    tail.x0 = on_grid(cx - tail.x1 / 2)
    tail.y0 = on_grid(R.RING_C + R.RING_CLEAR + R.COMB_H + R.COMB_GAP)
    pair.x0 = on_grid(cx - pair.x1 / 2)
    pair.y0 = on_grid(tail.y1 + 2 * R.COMB_GAP + R.COMB_H)
    cx = pair.cols("Z")[len(pair.cols("Z")) // 2]        # the pair's centre column
    y_t = on_grid(tail.y1 + R.TRUNK_LIFT)
    y_zn = on_grid(pair.comb_y("up")[1] + R.TRUNK_LIFT)
    y_z = on_grid(y_zn + R.OUT_LANE)
    ring_y1 = on_grid(y_z + G.HV + T.V1_ENDCAP + R.RING_CLEAR + R.RING_BARE)
    res_y0 = on_grid(ring_y1 + R.RES_RING)
    dx = (R.RES_W + R.RES_GAP) / 2
    x_zn, x_z = cx - dx, cx + dx
    rects = tail.rects() + pair.rects() + G.ring(0, 0, width, ring_y1)
    # tail: sources to the ring, drains up to the T trunk
    for x in tail.cols("VSS"):
        rects.append(tail.strip(x, "VSS", R.RING_C / 2, tail.y1))
    for x in tail.cols("T"):
        rects.append(tail.strip(x, "T", tail.y0, y_t))
    for x in pair.cols("T"):
        rects.append(pair.strip(x, "T", y_t, pair.y1))
    _trunk(rects, "T", tail.cols("T") + pair.cols("T"), y_t)
    # outputs: ZN columns to a trunk, Z column straight up, then each to its load
    zn_xs = pair.cols("ZN")
    for x in zn_xs:
        rects += [pair.strip(x, "ZN", pair.y0, y_zn), *G.via("ZN", x, y_zn)]
    rects += [*G.via("ZN", x_zn, y_zn), G.m2_h("ZN", min(zn_xs + [x_zn]), max(zn_xs + [x_zn]), y_zn)]
    z_xs = pair.cols("Z")
    for x in z_xs:
        rects += [pair.strip(x, "Z", pair.y0, y_z), *G.via("Z", x, y_z)]
    rects += [*G.via("Z", x_z, y_z), G.m2_h("Z", min(z_xs + [x_z]), max(z_xs + [x_z]), y_z)]
    # loads side by side, mirror images about the pair's centre column
    top = []
    for x, net, y_from in ((x_zn, "ZN", y_zn), (x_z, "Z", y_z)):
        rr, yb, yt = G.rppd(x, res_y0, rl1.l, net, "VDD")
        rects += rr + [G.m1_v(net, x, y_from - G.HV - T.V1_ENDCAP, yb)]
        top.append(yt)
    lw, lh = R.RES_LAND
    yt = top[0]
    rects.append(Rect("m1", x_zn - lw / 2, yt - lh / 2, x_z + lw / 2, yt + lh / 2, "VDD"))
    # gates: pads to Metal2 pins at the block edges (A and VBN left, AN right)
    pins = {}
    for row, net in ((pair, "A"), (pair, "AN"), (tail, "VBN")):
        px, py = row.pad(net)
        rects += row.pad_stack(net)
        edge = 0 if px < cx else width
        rects.append(G.m2_h(net, edge, px, py))
        pins[net] = (T.snap((edge + px) / 2), py)
    height = on_grid(yt + R.RES_HEAD + R.EDGE)
    y_pin = T.snap((ring_y1 + res_y0) / 2)
    ports = [Port("A", "input", "signal", "metal2", *pins["A"]),
             Port("AN", "input", "signal", "metal2", *pins["AN"]),
             Port("Z", "output", "signal", "m1", T.snap(x_z), y_pin),
             Port("ZN", "output", "signal", "m1", T.snap(x_zn), y_pin),
             Port("VBN", "input", "signal", "metal2", *pins["VBN"]),
             Port("VDD", "inout", "power", "m1", T.snap(cx), T.snap(yt)),
             Port("VSS", "inout", "ground", "m1", T.snap(cx), T.snap(R.RING_C / 2))]
    return Block("cml_buf", width, height, rects, ports)


def build_bias() -> Block:
    d = devices("cml_bias")
    mr, mc, rf = d["MR"], d["MC"], d["RF"]
    if rf.w != R.RES_W:
        raise JlcError("jlc_cml_bias", f"rppd width {rf.w} is not the block template's {R.RES_W}")
    nfc, wc = fingers(mc)
    nfr, wr = fingers(mr)
    y0 = on_grid(R.RING_C + R.RING_CLEAR + T.GAT_C)
    mcap = G.MosRow(alternate(nfc, "VBN", "VSS", "VSS"), wc, mc.l, on_grid(SIDE), y0, {"VBN": ("up", "left")})
    mref = G.MosRow(alternate(nfr, "IREF", "VSS", "IREF"), wr, mr.l, 0, y0, {"IREF": ("up", "right")})
    mref.x0 = on_grid(mcap.x1 + R.ROW_GAP)
    width = on_grid(mref.x1 + SIDE)
    rects = mcap.rects() + mref.rects()
    for row in (mcap, mref):
        for x in row.cols("VSS"):
            rects.append(row.strip(x, "VSS", R.RING_C / 2, row.y1))
    # diode: drain columns and the gate pad joined above the comb
    px, py = mref.pad("IREF")
    y_i = on_grid(max(mcap.comb_y("up")[1], mref.comb_y("up")[1]) + R.TRUNK_LIFT)
    xs = mref.cols("IREF")
    for x in xs:
        rects.append(mref.strip(x, "IREF", mref.y0, y_i + T.M1_W / 2))
    rects.append(Rect("m1", min(xs) - G.HC, y_i - T.M1_W / 2, px + G.HC, y_i + T.M1_W / 2, "IREF"))
    w, h = R.PAD_M1
    rects.append(Rect("m1", px - w / 2, py - h / 2, px + w / 2, py + h / 2, "IREF"))
    ring_y1 = on_grid(y_i + T.M1_W / 2 + R.RING_CLEAR + R.RING_BARE)
    rects += G.ring(0, 0, width, ring_y1)
    res_y0 = on_grid(ring_y1 + R.RES_RING)
    rr, yb, yt = G.rppd(px, res_y0, rf.l, "IREF", "VBN")
    rects += rr + [G.m1_v("IREF", px, py, yb)]
    # VBN: the capacitor's comb pad up the left on Metal2 to the resistor's top
    cx, cy = mcap.pad("VBN")
    rects += mcap.pad_stack("VBN") + [G.m2_v("VBN", cx, cy, yt), G.m2_h("VBN", cx - G.HV, px, yt),
                                       *G.via("VBN", px, yt)]
    height = on_grid(yt + R.RES_HEAD + R.EDGE)
    y_pin = T.snap((ring_y1 + res_y0) / 2)
    ports = [Port("IREF", "input", "signal", "m1", T.snap(px), y_pin),
             Port("VBN", "output", "signal", "metal2", T.snap(cx), y_pin),
             Port("VSS", "inout", "ground", "m1", T.snap(width / 2), T.snap(R.RING_C / 2))]
    return Block("cml_bias", width, height, rects, ports)




# --- stacked blocks: tail, one lower pair, one or two upper pairs ----------------------

@dataclass
class StackOpts:
    """Variants of a stacked block (the flip-flop's two latch copies route some pads
    themselves)."""
    lower_swap: bool = False          # the lower pair's first gate comb below, the second above
    lower_end: str | None = None      # both lower pads at this end (None: first left, second right)
    vbn_end: str = "left"
    edge_pins: frozenset | None = None   # gate nets whose pad gets Metal2 to the block edge (None: all)
    riser_down: bool = False          # extend the up-pad riser of a feedback pair down to the
                                      # other upper pair's up pad (the dff's M/MN hand-over)


def _check_pair(cell: str, a, b) -> None:
    if (a.w, a.l) != (b.w, b.l):
        raise JlcError(cell, f"{a.name} and {b.name} form a differential pair but differ in size")


def _trunk(rects: list, net: str, xs: list[float], y: float) -> None:
    """A Metal2 trunk at y joining Metal1 strips at xs: a Via1 on each strip, except a strip
    closer than VIA_STEP to the last Via1, which joins it by a Metal1 bar (two rows of
    different pitch can put a column of each almost on top of the other); strips all that
    close need no trunk."""
    xs = sorted(set(xs))
    hy = G.HV + T.V1_ENDCAP
    if xs[-1] - xs[0] < R.VIA_STEP:     # all within one Via1's reach: Metal1 alone joins them
        rects.append(Rect("m1", xs[0] - R.STRIP_W / 2, y - hy, xs[-1] + R.STRIP_W / 2, y + hy, net))
        return
    vias = []
    for x in xs:
        if vias and x - vias[-1] < R.VIA_STEP:
            rects.append(Rect("m1", vias[-1], y - hy, x + R.STRIP_W / 2, y + hy, net))
            continue
        vias.append(x)
        rects += G.via(net, x, y)
    rects.append(G.m2_h(net, xs[0], xs[-1], y))


TIES = ("VDD", "VSS")      # rails a gate may be tied to (a constant input)


def _tie(net: str, px: float, py: float, width: float, y_vdd: float, x_land: float, end: str) -> list[Rect]:
    """A gate pad tied to a rail, the pad on the block's right: Metal2 to above the ring's
    right side (x_v); VSS drops a Via1 onto that side's Metal1, VDD climbs on Metal2 to
    the loads' VDD land (y_vdd) and joins it on a Metal1 bar from the right load's head
    (x_land)."""
    if end != "right":
        raise JlcError(None, f"a gate tied to {net} must have its pad on the block's right")
    x_v = on_grid(width - R.RING_C / 2)
    hw = T.M2_W / 2           # the Metal2 L closed square at its corners (M2.a)
    out = [G.m2_h(net, px, x_v + hw, py)]
    if net == "VSS":
        return out + G.via(net, x_v, py)
    return out + [G.m2_v(net, x_v, py - hw, y_vdd + hw), *G.via(net, x_v, y_vdd),
                  Rect("m1", x_land, y_vdd - R.RES_LAND[1] / 2, x_v, y_vdd + R.RES_LAND[1] / 2, net)]


def build_stacked(name: str, opts: StackOpts = StackOpts()) -> tuple[Block, dict]:
    """A two-level CML block from its schematic: the tail row at the bottom, the lower
    (directly driven) pair above it, the upper pair(s) above that side by side, both loads
    above the ring.  Every pair is ABBA interdigitated (pair_nets); devices ML1/ML2 (lower),
    MU*/MH* (upper, grouped by their common source), MT (tail), RL1/RL2 (loads on the outputs).

    Metal1 runs vertically (contact strips, risers), Metal2 horizontally (trunks, pin
    lines): trunk lanes between the rows, gate pads at the row ends.  An upper pair gated
    by the outputs (the latch's hold pair) takes its gates up on Metal1 risers beyond its
    pads.  A gate tied to VDD or VSS (and2's second upper pair: the constant 0) has its pad
    taken to the rail beside the ring (_tie).  Every lower device drains into an upper
    pair: a lower device straight into an output would leave the two outputs unequal."""
    full = f"jlc_{name}"
    d = devices(name)
    rl1, rl2, mt, ml1, ml2 = (d[k] for k in ("RL1", "RL2", "MT", "ML1", "ML2"))
    out, outn = rl1.nets[1], rl2.nets[1]
    if rl1.l != rl2.l or rl1.w != rl2.w:
        raise JlcError(full, "the two loads differ in size")
    if rl1.w != R.RES_W:
        raise JlcError(full, f"rppd width {rl1.w} is not the block template's {R.RES_W}")
    if abs(T.snap(rl1.l) - rl1.l) > 1e-9:
        raise JlcError(full, f"rppd length {rl1.l} is off the {T.GRID} grid: the kit LVS would see "
                             f"{T.snap(rl1.l)}")
    _check_pair(full, ml1, ml2)
    tnet = mt.nets[0]
    if ml1.nets[2] != tnet or ml2.nets[2] != tnet:
        raise JlcError(full, "the lower pair's sources are not the tail node")
    groups: dict[str, list] = {}
    for k, v in d.items():
        if k.startswith(("MU", "MH")):
            groups.setdefault(v.nets[2], []).append(v)
    groups = list(groups.values())
    if len(groups) not in (1, 2) or any(len(g) != 2 for g in groups):
        raise JlcError(full, "the upper level is not one or two pairs with a common source each")
    for a, b in groups:
        _check_pair(full, a, b)
    if {ml1.nets[0], ml2.nets[0]} & {out, outn}:
        raise JlcError(full, "a lower device drains straight into an output: give it an upper pair "
                             "(a tied one, as and2.spice) so both outputs carry the same devices")
    la, lb = ml1, ml2
    groups.sort(key=lambda g: g[0].nets[2] != la.nets[0])     # la's upper pair on the left
    edge = (lambda n: True) if opts.edge_pins is None else (lambda n: n in opts.edge_pins)

    # --- rows ---------------------------------------------------------------------------
    nft, wt = fingers(mt, step=2)     # VSS at both ends: the T trunk stays inside
    tail = G.MosRow(alternate(nft, "VBN", "VSS", tnet), wt, mt.l, 0, 0, {"VBN": ("down", opts.vbn_end)})
    nfl, wl = fingers(la, step=2)
    ends = ("left", "right") if opts.lower_end is None else (opts.lower_end,) * 2
    sides = ("down", "up") if opts.lower_swap else ("up", "down")
    lower = G.MosRow(pair_nets(nfl // 2, la.nets[1], lb.nets[1], la.nets[0], lb.nets[0], tnet), wl, la.l, 0, 0,
                     {la.nets[1]: (sides[0], ends[0]), lb.nets[1]: (sides[1], ends[1])})
    gates0 = [v.nets[1] for v in groups[0]]
    shared = len(groups) == 2 and set(gates0) == {v.nets[1] for v in groups[1]}
    rows, feedback = [], []
    for i, (a, b) in enumerate(groups):
        nf, wf = fingers(a, step=2)
        ga, gb = a.nets[1], b.nets[1]          # ga's comb above, gb's below
        da, db = a.nets[0], b.nets[0]
        order = (ga, gb, da, db)
        # the end columns (pair_nets: the first gate's drain) on the other output than row 0's
        # (mux2: evens the outputs' diffusion).  Not for the latch's hold pair: there the
        # swap costs 0.3 fF on Q/QN and the divider 2 % (7.80 -> 7.62 GHz typ), for no
        # measured rise/fall difference (CK -> Q 72.0 / 72.0 ps either way)
        if rows and rows[0].nets[0] == da and not {ga, gb} <= {out, outn}:
            order = (gb, ga, db, da)
        side = "left" if i == 0 else "right"
        if len(groups) == 1:
            combs = {ga: ("up", "left"), gb: ("down", "right")}
        elif shared:      # xor2: one A comb and one AN comb over both pairs, bridged in the gap
            combs = {gates0[0]: ("up", "left" if i == 0 else None), gates0[1]: ("down", None if i == 0 else "right")}
        elif {ga, gb} <= {out, outn}:      # the latch's hold pair: gates on risers
            combs = {ga: ("up", side, R.RISER_X), gb: ("down", side)}
            feedback.append(i)
        else:
            combs = {ga: ("up", side), gb: ("down", side)}
        rows.append(G.MosRow(pair_nets(nf // 2, *order, a.nets[2]), wf, a.l, 0, 0, combs))
    if shared and rows[0].w != rows[1].w:
        raise JlcError(full, "the two upper pairs share their gates but differ in width")

    # --- vertical placement -------------------------------------------------------------
    tail.y0 = on_grid(R.RING_C + R.RING_CLEAR + R.COMB_H + R.COMB_GAP)
    y_t = on_grid(tail.y1 + R.TRUNK_LIFT)
    lower.y0 = on_grid(tail.y1 + 2 * R.COMB_GAP + R.COMB_H)
    lane_a = on_grid(lower.comb_y("up")[1] + R.TRUNK_LIFT)
    lane_b = on_grid(lane_a + R.MID_LANE)
    for r in rows:
        r.y0 = on_grid(lane_b + R.TRUNK_LIFT + R.COMB_H + R.COMB_GAP)
    y_on = on_grid(max(r.comb_y("up")[1] for r in rows) + R.TRUNK_LIFT)
    y_o = on_grid(y_on + R.OUT_LANE)
    lane_top = {outn: y_on, out: y_o}

    # --- horizontal placement: centred on x = 0, shifted onto the block at the end --------
    tail.x0 = -tail.x1 / 2
    lower.x0 = -lower.x1 / 2
    if len(rows) == 1:
        rows[0].x0 = -rows[0].x1 / 2
    else:
        band = rows[0].x1 + R.UPPER_GAP + rows[1].x1
        rows[0].x0 = -band / 2
        rows[1].x0 = rows[0].x1 + R.UPPER_GAP
    # the lower row's down-comb pad sits on the T lane's level: beyond the tail's T columns
    down = next(n for n in lower.combs if lower.combs[n][0] == "down")
    t_far = max(abs(x) for x in tail.cols(tnet)) + G.HV + T.V1_ENDCAP + T.M2_S + G.HV + T.V1_ENDCAP
    need = on_grid(max(0.0, t_far - (lower.x1 + R.PAD_X)) + 0.005)
    if need > 0.005:
        lower.combs[down] = lower.combs[down][:2] + (need,)
    lo = min(r.reach_x()[0] for r in (tail, lower, *rows))
    hi = max(r.reach_x()[1] for r in (tail, lower, *rows))
    half = max(-lo, hi) + R.RING_CLEAR + R.RING_C
    cx = on_grid(half)
    width = 2 * cx
    for r in (tail, lower, *rows):
        r.x0 = on_grid(r.x0 + cx)

    # --- devices, ring strips, tail trunk --------------------------------------------------
    rects = tail.rects() + lower.rects() + [x for r in rows for x in r.rects()]
    if shared:
        for net in gates0:
            c0, c1 = rows[0].comb_y(rows[0].combs[net][0])
            rects.append(Rect("poly", rows[0].comb_span(net)[1], c0, rows[1].comb_span(net)[0], c1))
    for x in tail.cols("VSS"):
        rects.append(tail.strip(x, "VSS", R.RING_C / 2, tail.y1))
    for x in tail.cols(tnet):
        rects.append(tail.strip(x, tnet, tail.y0, y_t))
    for x in lower.cols(tnet):
        rects.append(lower.strip(x, tnet, y_t, lower.y1))
    _trunk(rects, tnet, tail.cols(tnet) + lower.cols(tnet), y_t)

    # --- middle lanes: the upper pairs' sources (and and2's lower output) -------------------
    lane = {groups[0][0].nets[2]: lane_a}
    if len(groups) == 2:
        lane[groups[1][0].nets[2]] = lane_b
    mid_xs: dict[str, list[float]] = {n: [] for n in lane}
    for net in (la.nets[0], lb.nets[0]):
        for x in lower.cols(net):
            rects.append(lower.strip(x, net, lower.y0, lane[net]))
            mid_xs[net].append(x)
    for r, (a, _) in zip(rows, groups):
        for x in r.cols(a.nets[2]):
            rects.append(r.strip(x, a.nets[2], lane[a.nets[2]], r.y1))
            mid_xs[a.nets[2]].append(x)

    # --- output strips, risers ---------------------------------------------------------------
    top_xs: dict[str, list[float]] = {out: [], outn: []}
    for r in rows:
        for net in (out, outn):
            for x in r.cols(net):
                rects.append(r.strip(x, net, r.y0, lane_top[net]))
                top_xs[net].append(x)
    risers = {}
    pads, pins = {}, {}
    for i, r in enumerate(rows):
        for net in r.combs:
            if not r.has_pad(net):
                continue
            px, py = r.pad(net)
            pads[net] = (px, py)
            if i in feedback:
                y0 = py
                if opts.riser_down and r.combs[net][0] == "up" and len(rows) == 2:
                    other = rows[1 - i]
                    y0 = min(py, other.pad([n for n in other.combs if other.combs[n][0] == "up"][0])[1])
                w, h = R.PAD_M1
                rects += [Rect("m1", px - w / 2, py - h / 2, px + w / 2, py + h / 2, net),
                          G.m1_v(net, px, y0, lane_top[net])]
                top_xs[net].append(px)
                risers[net] = (px, y0, lane_top[net])
    for net, xs in mid_xs.items():
        _trunk(rects, net, xs, lane[net])

    # --- loads: a symmetric pair above the ring, clear of the other output's strips ------
    dx = (R.RES_W + R.RES_GAP) / 2
    for k in range(200):
        s = (k + 1) // 2 * 0.05 * (1 if k % 2 else -1)
        x_on, x_o = on_grid(cx + s - dx), on_grid(cx + s + dx)
        if all(abs(x_on - x) >= R.RES_TAP_CLEAR for x in top_xs[out]) and \
                all(abs(x_o - x) >= R.RES_TAP_CLEAR for x in top_xs[outn]):
            break
    else:
        raise JlcError(full, "no place for the loads clear of the output strips")
    _trunk(rects, outn, top_xs[outn] + [x_on], y_on)
    _trunk(rects, out, top_xs[out] + [x_o], y_o)
    ring_y1 = on_grid(y_o + G.HV + T.V1_ENDCAP + R.RING_CLEAR + R.RING_BARE)
    rects += G.ring(0, 0, width, ring_y1)
    res_y0 = on_grid(ring_y1 + R.RES_RING)
    top = []
    for x, net in ((x_on, outn), (x_o, out)):
        rr, yb, yt = G.rppd(x, res_y0, rl1.l, net, "VDD")
        rects += rr + [G.m1_v(net, x, lane_top[net] - G.HV - T.V1_ENDCAP, yb)]
        top.append(yt)
    lw, lh = R.RES_LAND
    yt = top[0]
    rects.append(Rect("m1", x_on - lw / 2, yt - lh / 2, x_o + lw / 2, yt + lh / 2, "VDD"))

    # --- gate pads: Metal2 stacks, lines to the block edge ----------------------------------
    for row, net in [(lower, la.nets[1]), (lower, lb.nets[1]), (tail, "VBN")] + \
            [(r, n) for i, r in enumerate(rows) if i not in feedback for n in r.combs if r.has_pad(n)]:
        px, py = row.pad(net)
        pads[net] = (px, py)
        rects += row.pad_stack(net)
        if net in TIES:
            rects += _tie(net, px, py, width, yt, x_o, row.combs[net][1])
        elif edge(net):
            e = 0 if row.combs[net][1] == "left" else width
            rects.append(G.m2_h(net, e, px, py))
            pins[net] = (T.snap((e + px) / 2), py)
    height = on_grid(yt + R.RES_HEAD + R.EDGE)
    y_pin = T.snap((ring_y1 + res_y0) / 2)
    cell = get(name)
    ports = []
    for p in cell.ports:
        if p in pins:
            ports.append(Port(p, "input", "signal", "metal2", *pins[p]))
        elif p in (out, outn):
            ports.append(Port(p, "output", "signal", "m1", T.snap(x_o if p == out else x_on), y_pin))
        elif p == "VDD":
            ports.append(Port("VDD", "inout", "power", "m1", T.snap((x_on + x_o) / 2), T.snap(yt)))
        elif p == "VSS":
            ports.append(Port("VSS", "inout", "ground", "m1", T.snap(cx), T.snap(R.RING_C / 2)))
    info = {"pads": pads, "risers": risers, "ring_y1": ring_y1, "res": (x_on, x_o, yt), "y_pin": y_pin,
            "lanes": {"a": lane_a, "b": lane_b, "on": y_on, "o": y_o, "t": y_t},
            "rows": {"tail": tail, "lower": lower, "upper": rows}}
    return Block(name, width, height, rects, ports), info


def build_and2() -> Block:
    return build_stacked("cml_and2")[0]


def build_xor2() -> Block:
    return build_stacked("cml_xor2")[0]


def build_mux2() -> Block:
    return build_stacked("cml_mux2")[0]


def build_latch() -> Block:
    return build_stacked("cml_latch")[0]


def _moved(rects: list, dx: float, names: dict) -> list:
    return [Rect(r.layer, r.x0 + dx, r.y0, r.x1 + dx, r.y1, names.get(r.net, r.net)) for r in rects]


def build_dff() -> Block:
    """jlc_cml_dff flat: the master latch copy on the left, the slave on the right, both
    from build_stacked("cml_latch") (sizes from latch.spice), a channel between their
    rings.  The dff's schematic (dff.spice) decides which latch pin takes which net.
    Master: clock, VBN pads on its right (into the channel), its hold-pair risers (M, MN)
    take the slave's D/DN pad lines.  Slave: clock and VBN pads on its left.  The
    channel's Metal1 risers bring CK, CKN and VBN down to pins on the bottom edge."""
    pins = next(l.split()[2:] for l in get("cml_latch").schematic.read_text().splitlines()
                if l.split()[:2] == [".subckt", "jlc_cml_latch"])      # its ports, in order
    names = {}
    for line in get("cml_dff").schematic.read_text().splitlines():
        w = line.split()
        if w and w[0][0] in "Xx":
            if w[-1] != "jlc_cml_latch" or len(w) != len(pins) + 2:
                raise JlcError("jlc_cml_dff", f"{w[0]} is not a jlc_cml_latch instance")
            names[w[0][1:].upper()] = dict(zip(pins, w[1:-1]))
    if set(names) != {"MASTER", "SLAVE"}:
        raise JlcError("jlc_cml_dff", f"expected XMASTER and XSLAVE, found {sorted(names)}")
    mn, sn = names["MASTER"], names["SLAVE"]
    if mn["Q"] != sn["D"] or mn["QN"] != sn["DN"] or {mn["CK"], mn["CKN"]} != {sn["CK"], sn["CKN"]}:
        raise JlcError("jlc_cml_dff", "the drawn master-slave hand-over does not fit dff.spice")
    # the master's lower pads both on its right: the slave's CK net above, its CKN net below
    master, mi = build_stacked("cml_latch", StackOpts(lower_swap=mn["CK"] == sn["CKN"], lower_end="right",
                                                      vbn_end="right", edge_pins=frozenset({"D", "DN"}),
                                                      riser_down=True))
    slave, si = build_stacked("cml_latch", StackOpts(lower_end="left", vbn_end="left", edge_pins=frozenset()))
    for k, m in (("MASTER", mn), ("SLAVE", sn)):
        for internal in ("X1", "X2", "T"):
            m[internal] = f"{internal}_{k[0]}"
    xm = master.width
    chan = 2 * R.CH_CLEAR + 2 * R.CH_PITCH
    xs = on_grid(xm + chan)
    width = on_grid(xs + slave.width)
    rects = _moved(master.rects, 0, mn) + _moved(slave.rects, xs, sn)
    mp, sp = mi["pads"], {k: (x + xs, y) for k, (x, y) in si["pads"].items()}
    # master Q -> slave D, master QN -> slave DN on Metal2
    for q, dn in (("Q", "D"), ("QN", "DN")):
        net = mn[q]
        x, y0, y1 = mi["risers"][q]
        px, py = sp[dn]
        if not y0 - 1e-6 <= py <= y1 + 1e-6:
            raise JlcError("jlc_cml_dff", f"the master's {q} riser does not reach the slave's {dn} pad line")
        rects += [*G.via(net, x, py), G.m2_h(net, x, px, py)]
    # channel: clock and VBN lines from pad to pad, each with a riser to the bottom edge
    lower = mi["rows"]["lower"]
    lines = [("VBN", mp["VBN"], sp["VBN"])]
    for side in ("up", "down"):
        mnet = next(n for n in lower.combs if lower.combs[n][0] == side)
        snet = next(n for n in si["rows"]["lower"].combs if si["rows"]["lower"].combs[n][0] == side)
        if mn[mnet] != sn[snet]:
            raise JlcError("jlc_cml_dff", f"master {mnet} and slave {snet} pads face each other but differ")
        lines.append((sn[snet], mp[mnet], sp[snet]))
    ports_at = {}
    w_ch = T.VIA1 + 2 * T.V1_ENC
    for k, (net, (x0, y), (x1, y1)) in enumerate(lines):
        if abs(y - y1) > 1e-6:
            raise JlcError("jlc_cml_dff", f"the {net} pads of the two copies are not level")
        xr = on_grid(xm + R.CH_CLEAR + k * R.CH_PITCH)
        rects += [G.m2_h(net, x0, x1, y), *G.via(net, xr, y), G.m1_v(net, xr, 0, y, w_ch)]
        ports_at[net] = (T.snap(xr), T.snap(R.RING_C / 2))
    # rails: VSS rings joined across the channel (Metal1, above the channel risers), VDD
    up = mi["rows"]["upper"][0]
    yv = on_grid((up.y0 + up.y1) / 2)
    rects.append(Rect("m1", xm - R.RING_C, yv - R.RING_C / 2, xs + R.RING_C, yv + R.RING_C / 2, "VSS"))
    lw, lh = R.RES_LAND
    x_on, _, yt = mi["res"]
    _, x_o, _ = si["res"]
    rects.append(Rect("m1", x_on - lw / 2, yt - lh / 2, x_o + xs + lw / 2, yt + lh / 2, "VDD"))
    ports = []
    for p in get("cml_dff").ports:
        if p in ("D", "DN"):
            q = next(o for o in master.ports if o.name == p)
            ports.append(q)
        elif p in ports_at:
            ports.append(Port(p, "input", "signal", "m1", *ports_at[p]))
        elif p in (sn["Q"], sn["QN"]) and p not in ports_at:
            q = next(o for o in slave.ports if o.name in ("Q", "QN") and sn[o.name] == p)
            ports.append(Port(p, q.direction, q.use, q.layer, T.snap(q.x + xs), q.y))
        elif p == "VDD":
            ports.append(Port("VDD", "inout", "power", "m1", T.snap((x_on + x_o + xs) / 2), T.snap(yt)))
        elif p == "VSS":
            ports.append(Port("VSS", "inout", "ground", "m1", T.snap(xm / 2), T.snap(R.RING_C / 2)))
    return Block("cml_dff", width, master.height, rects, ports)


BUILDERS = {"cml_bias": build_bias, "cml_buf": build_buf, "cml_and2": build_and2, "cml_xor2": build_xor2,
            "cml_mux2": build_mux2, "cml_latch": build_latch, "cml_dff": build_dff}
