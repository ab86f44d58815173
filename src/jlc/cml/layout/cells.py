"""jlc_cml_bias and jlc_cml_buf drawn on the block template (rules.py), sizes from
their schematics.  Both: NMOS devices inside one p+ ring tied to VSS (contacted on
the bottom and sides, Metal1 U), rppd loads above the ring, signal pins on Metal2
at the block edge or on Metal1 between the ring and the resistors."""
from ... import JlcError
from ... import template as T
from ...geometry import Rect
from . import geom as G
from . import rules as R
from .block import Block, Port, devices, fingers, on_grid

PAD_HALF = R.PAD_M1[0] / 2
SIDE = R.RING_C + R.RING_CLEAR + R.PAD_X + PAD_HALF    # ring edge to a row's Activ


def pair_nets(k: int) -> list[str]:
    """ABBA x k: gates A B B A ..., contacts between them: T between unlike gates, the
    drain of the like pair between like gates (ZN for A, Z for AN)."""
    gates = ["A", "AN", "AN", "A"] * k
    drain = {"A": "ZN", "AN": "Z"}
    nets = [drain[gates[0]]]
    for g, nxt in zip(gates, gates[1:] + [None]):
        nets += [g, "T" if nxt is not None and nxt != g else drain[g]]
    return nets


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
    nfp, wp = fingers(mp1.w, even=True)
    nft, wt = fingers(mt.w)
    pair = G.MosRow(pair_nets(nfp // 2), wp, mp1.l, 0, 0, {"A": ("up", "left"), "AN": ("down", "right")})
    tail = G.MosRow(alternate(nft, "VBN", "VSS", "T"), wt, mt.l, 0, 0, {"VBN": ("down", "left")})
    inner = max(pair.x1, tail.x1) + 2 * SIDE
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
    y_z = on_grid(y_zn + R.LANE)
    ring_y1 = on_grid(y_z + G.HV + T.V1_ENDCAP + R.RING_CLEAR + R.RING_BARE)
    res_y0 = on_grid(ring_y1 + R.RES_RING)
    dx = (R.RES_W + R.RES_GAP) / 2
    x_zn, x_z = cx - dx, cx + dx
    rects = tail.rects() + pair.rects() + G.ring(0, 0, width, ring_y1)
    # tail: sources to the ring, drains up to the T trunk
    for x in tail.cols("VSS"):
        rects.append(tail.strip(x, "VSS", R.RING_C / 2, tail.y1))
    t_xs = tail.cols("T") + pair.cols("T")
    for x in tail.cols("T"):
        rects += [tail.strip(x, "T", tail.y0, y_t), *G.via("T", x, y_t)]
    for x in pair.cols("T"):
        rects += [pair.strip(x, "T", y_t, pair.y1), *G.via("T", x, y_t)]
    rects.append(G.m2_h("T", min(t_xs), max(t_xs), y_t))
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
    nfc, wc = fingers(mc.w)
    nfr, wr = fingers(mr.w)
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


BUILDERS = {"cml_bias": build_bias, "cml_buf": build_buf}
