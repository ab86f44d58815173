"""Block-layout primitives as Magic rectangles: guard ring, MOS rows with gate combs,
Via1 stacks, rppd resistors.  No kit PCell: every shape is painted here."""
from dataclasses import dataclass, field

from ... import template as T
from ...geometry import Rect
from . import rules as R

HC = T.CONT / 2
HV = T.VIA1 / 2


def via(net: str, x: float, y: float) -> list[Rect]:
    """Via1 at (x, y): Metal1 landing with end caps along y, Metal2 with end caps along x."""
    return [Rect("m1", x - HV - T.V1_ENC, y - HV - T.V1_ENDCAP, x + HV + T.V1_ENC, y + HV + T.V1_ENDCAP, net),
            Rect("metal2", x - HV - T.V1_ENDCAP, y - HV, x + HV + T.V1_ENDCAP, y + HV, net),
            Rect("via1", x - HV, y - HV, x + HV, y + HV, net)]


def m2_h(net: str, x0: float, x1: float, y: float) -> Rect:
    return Rect("metal2", min(x0, x1), y - T.M2_W / 2, max(x0, x1), y + T.M2_W / 2, net)


def m2_v(net: str, x: float, y0: float, y1: float) -> Rect:
    return Rect("metal2", x - T.M2_W / 2, min(y0, y1), x + T.M2_W / 2, max(y0, y1), net)


def m1_v(net: str, x: float, y0: float, y1: float, w: float = R.STRIP_W) -> Rect:
    return Rect("m1", x - w / 2, min(y0, y1), x + w / 2, max(y0, y1), net)


@dataclass
class MosRow:
    """One diffusion strip of fingers: nets = [c0, g0, c1, g1, ..., cn] (contact, gate, ...).
    Gates go to a comb above ("up") or below ("down") the strip, one comb per gate net,
    whose poly Cont (the pad) lies PAD_X beyond the strip's left or right end."""
    nets: list[str]
    w: float
    l: float
    x0: float                    # Activ left edge
    y0: float                    # Activ bottom
    combs: dict = field(default_factory=dict)   # gate net -> ("up"|"down", "left"|"right"|None[, reach])
                                                # None: no pad (the comb is bridged to another row's);
                                                # reach: the pad that much further out than PAD_X

    @property
    def pitch(self) -> float:
        return T.CONT + 2 * T.CNT_F + self.l

    @property
    def y1(self) -> float:
        return self.y0 + self.w

    @property
    def col_x(self) -> list[float]:
        c0 = self.x0 + R.DIFF_END + HC
        return [c0 + k * self.pitch for k in range(len(self.nets) // 2 + 1)]

    @property
    def gate_x(self) -> list[float]:
        return [x + self.pitch / 2 for x in self.col_x[:-1]]

    @property
    def x1(self) -> float:
        return self.col_x[-1] + HC + R.DIFF_END

    def cols(self, net: str) -> list[float]:
        return [x for k, x in enumerate(self.col_x) if self.nets[2 * k] == net]

    def comb_y(self, side: str) -> tuple[float, float]:
        if side == "up":
            return self.y1 + R.COMB_GAP, self.y1 + R.COMB_GAP + R.COMB_H
        return self.y0 - R.COMB_GAP - R.COMB_H, self.y0 - R.COMB_GAP

    def pad(self, net: str) -> tuple[float, float]:
        """Centre of the poly Cont of gate net `net`'s comb."""
        side, end, *reach = self.combs[net]
        y0, y1 = self.comb_y(side)
        out = R.PAD_X + (reach[0] if reach else 0.0)
        x = self.x0 - out if end == "left" else self.x1 + out
        return x, (y0 + y1) / 2

    def has_pad(self, net: str) -> bool:
        return self.combs[net][1] is not None

    def comb_span(self, net: str) -> tuple[float, float]:
        """x extent of the poly of gate net `net`'s comb (gates and pad)."""
        hl = self.l / 2
        xs = [x for k, x in enumerate(self.gate_x) if self.nets[2 * k + 1] == net]
        lo, hi = xs[0] - hl, xs[-1] + hl
        if self.has_pad(net):
            px, _ = self.pad(net)
            lo, hi = min(lo, px - R.COMB_H / 2), max(hi, px + R.COMB_H / 2)
        return lo, hi

    def reach_x(self) -> tuple[float, float]:
        """Leftmost and rightmost x of the row's drawing (Activ, comb poly, pad Metal1)."""
        lo, hi = self.x0, self.x1
        for net in self.combs:
            if self.has_pad(net):
                px, _ = self.pad(net)
                lo, hi = min(lo, px - R.PAD_M1[0] / 2), max(hi, px + R.PAD_M1[0] / 2)
        return lo, hi

    def rects(self) -> list[Rect]:
        out = [Rect("ndiff", self.x0, self.y0, self.x1, self.y1)]
        for k, x in enumerate(self.col_x):
            out.append(Rect("ndc", x - HC, self.y0 + T.CONT_ENC_ACT, x + HC, self.y1 - T.CONT_ENC_ACT))
        hl = self.l / 2
        for k, x in enumerate(self.gate_x):
            net = self.nets[2 * k + 1]
            side = self.combs[net][0]
            c0, c1 = self.comb_y(side)
            lo, hi = (self.y0 - T.GAT_C, c1) if side == "up" else (c0, self.y1 + T.GAT_C)
            out.append(Rect("poly", x - hl, lo, x + hl, hi))
        for net, (side, *_) in self.combs.items():
            c0, c1 = self.comb_y(side)
            lo, hi = self.comb_span(net)
            out.append(Rect("poly", lo, c0, hi, c1))
            if self.has_pad(net):
                px, py = self.pad(net)
                out.append(Rect("pc", px - HC, py - HC, px + HC, py + HC))
        return out

    def strip(self, x: float, net: str, y0: float, y1: float) -> Rect:
        """Metal1 over a contact column, stretched to y0..y1 (crossing combs is fine:
        they are poly without a Cont under the strip)."""
        lo = min(y0, self.y0 + T.CONT_ENC_ACT - T.M1_ENDCAP)
        hi = max(y1, self.y1 - T.CONT_ENC_ACT + T.M1_ENDCAP)
        return m1_v(net, x, lo, hi)

    def pad_stack(self, net: str) -> list[Rect]:
        """Metal1 landing on a comb's poly Cont, with a Via1 to Metal2 on it."""
        x, y = self.pad(net)
        w, h = R.PAD_M1
        return [Rect("m1", x - w / 2, y - h / 2, x + w / 2, y + h / 2, net),
                Rect("metal2", x - HV - T.V1_ENDCAP, y - HV, x + HV + T.V1_ENDCAP, y + HV, net),
                Rect("via1", x - HV, y - HV, x + HV, y + HV, net)]


def ring(x0: float, y0: float, x1: float, y1: float) -> list[Rect]:
    """p+ guard ring: bottom, left and right sides contacted (Metal1 U on VSS), the top
    side bare.  (x0, y0)..(x1, y1) is the ring's outer edge."""
    c, b = R.RING_C, R.RING_BARE
    out = [Rect("psubdiff", x0, y0, x1, y0 + c), Rect("psubdiff", x0, y1 - b, x1, y1),
           Rect("psubdiff", x0, y0, x0 + c, y1), Rect("psubdiff", x1 - c, y0, x1, y1),
           Rect("m1", x0, y0, x1, y0 + c, "VSS"), Rect("m1", x0, y0, x0 + c, y1 - b, "VSS"),
           Rect("m1", x1 - c, y0, x1, y1 - b, "VSS")]
    n = int((x1 - x0 - c) // R.TAP_PITCH)
    for k in range(n + 1):
        x = x0 + c / 2 + k * (x1 - x0 - c) / n
        out.append(Rect("psc", x - HC, y0 + c / 2 - HC, x + HC, y0 + c / 2 + HC))
    m = int((y1 - b - y0 - c) // R.TAP_PITCH)
    for k in range(1, m + 1):
        y = y0 + c / 2 + k * R.TAP_PITCH
        for x in (x0 + c / 2, x1 - c / 2):
            out.append(Rect("psc", x - HC, y - HC, x + HC, y + HC))
    return out


def rppd(x: float, y0: float, length: float, bottom: str, top: str) -> tuple[list[Rect], float, float]:
    """A vertical rppd, centred on x, from y0 (bottom of its poly): pres body `length`
    long and RES_W wide, a poly head with one Cont at each end.  Returns the rects and
    the y of the bottom and top Cont centres."""
    hw = R.RES_W / 2
    b0, b1 = y0 + R.RES_HEAD, y0 + R.RES_HEAD + length
    yb = b0 - R.RES_CONT_GAP - HC
    yt = b1 + R.RES_CONT_GAP + HC
    lw, lh = R.RES_LAND
    out = [Rect("poly", x - hw, y0, x + hw, b0), Rect("pres", x - hw, b0, x + hw, b1),
           Rect("poly", x - hw, b1, x + hw, b1 + R.RES_HEAD)]
    for y, net in ((yb, bottom), (yt, top)):
        out += [Rect("m1", x - lw / 2, y - lh / 2, x + lw / 2, y + lh / 2, net),
                Rect("pc", x - HC, y - HC, x + HC, y + HC)]
    return out, yb, yt


def res_height(length: float) -> float:
    return length + 2 * R.RES_HEAD
