"""Metal2 jumpers: how a cell's nets cross between the rings where one Metal1 layer cannot.

Poly never crosses a guard ring, so in a transmission-gate cell the select and its
complement (or an input and its inverse) must swap sides between the NMOS and the PMOS
row.  Between the rings such nets run as horizontal Metal2 trunks; each reaches its
Metal1 (a gate bar, a crossing bar, a pad branch or a contact) through one Via1.  The
column engine leaves these nets' mid-strip routing to the cell (`manual`).
"""
from .. import template as T
from ..geometry import Rect
from .columns import HALF_C

H = T.VIA1 / 2
PAD_GROW = 0.05          # a 0.30 x 0.26 pad landing is 0.078 um2 < M1.d: grow it to 0.30 x 0.31
NPAD = (T.NPC_M1_Y0, T.NPC_Y0 + T.CONT + T.M1_ENDCAP)               # NMOS poly-contact Metal1
PPAD = (T.PPC_Y0 - T.M1_ENDCAP, T.PPC_M1_Y1)                        # PMOS poly-contact Metal1


def via(net: str, x: float, y: float, across: bool = False) -> list[Rect]:
    """One Via1 at (x, y) with its Metal1 landing (V1.c, V1.c1 end caps along the bar, or
    across it where the bar is a short pad) and the Metal2 around it (M2.c1 across)."""
    if across:
        m1 = Rect("m1", x - H - T.V1_ENDCAP, y - H - T.V1_ENC, x + H + T.V1_ENDCAP, y + H + T.V1_ENC, net)
    else:
        m1 = Rect("m1", x - H - T.V1_ENC, y - H - T.V1_ENDCAP, x + H + T.V1_ENC, y + H + T.V1_ENDCAP, net)
    return [m1, Rect("metal2", x - H - T.V1_ENDCAP, y - H, x + H + T.V1_ENDCAP, y + H, net),
            Rect("via1", x - H, y - H, x + H, y + H, net)]


def trunk(net: str, y: float, xs: list[float], pads: tuple = (), across: bool = False,
          width: float | None = None) -> list[Rect]:
    """A horizontal Metal2 trunk at y with a Via1 at each x (on Metal1 of `net`) and on
    each (x, row) gate pad; a pad's Via1 sits at the pad's centre, which must be y.
    `across`: landings lie across their bars (near a strap, where a landing's 0.01 um
    ledge along a 0.20 um bar would leave a notch).  `width`: the cell's, so the trunk
    keeps M2_EDGE from both edges (a neighbour's Metal2 may come as close from its side):
    an end Via1 there takes its M2.c1 end caps along y instead."""
    ends = list(xs) + [x for x, _ in pads]
    lo, hi = T.M2_EDGE, (width - T.M2_EDGE) if width else float("inf")
    x0, x1 = min(ends) - H - T.V1_ENDCAP, max(ends) + H + T.V1_ENDCAP
    out = []
    if x0 < lo:
        x0 = min(ends) - H
        out.append(Rect("metal2", x0, y - H - T.V1_ENDCAP, x0 + T.VIA1, y + H + T.V1_ENDCAP, net))
    if x1 > hi:
        x1 = max(ends) + H
        out.append(Rect("metal2", x1 - T.VIA1, y - H - T.V1_ENDCAP, x1, y + H + T.V1_ENDCAP, net))
    out.append(Rect("metal2", x0, y - T.M2_W / 2, x1, y + T.M2_W / 2, net))
    for x in xs:
        out += [r for r in via(net, x, y, across) if r.layer != "metal2" or lo <= r.x0 and r.x1 <= hi]
    for x, row in pads:
        out += pad_via(net, x, row)
    return out


def spur(net: str, x: float, y0: float, y1: float) -> Rect:
    """A vertical Metal2 piece from a trunk to a Via1 elsewhere on the same x."""
    a, b = min(y0, y1), max(y0, y1)
    return Rect("metal2", x - T.M2_W / 2, a - H - T.V1_ENDCAP, x + T.M2_W / 2, b + H + T.V1_ENDCAP, net)


def branch(net: str, x: float, row: str, y: float) -> Rect:
    """Metal1 from a gate's pad in `row` (n/p) to lane y, where a Via1 lands."""
    if row == "n":
        return Rect("m1", x - HALF_C, NPAD[0], x + HALF_C, y + H + T.V1_ENDCAP, net)
    return Rect("m1", x - HALF_C, y - H - T.V1_ENDCAP, x + HALF_C, PPAD[1], net)


def pad_via(net: str, x: float, row: str) -> list[Rect]:
    """A Via1 right on a gate's poly-contact pad: the landing widens the pad across and
    grows it away from the strap track, to M1.d's 0.09 um2."""
    y0, y1 = NPAD if row == "n" else PPAD
    y = T.snap((y0 + y1) / 2)
    grow = PAD_GROW
    m1 = (y0, y1 + grow) if row == "n" else (y0 - grow, y1)
    return [Rect("m1", x - H - T.V1_ENDCAP, m1[0], x + H + T.V1_ENDCAP, m1[1], net),
            Rect("metal2", x - H - T.V1_ENDCAP, y - H, x + H + T.V1_ENDCAP, y + H, net),
            Rect("via1", x - H, y - H, x + H, y + H, net)]


__all__ = ["NPAD", "PPAD", "via", "trunk", "spur", "branch", "pad_via"]
