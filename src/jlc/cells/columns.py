"""Column layout: a static cell described as columns shared by its NMOS and PMOS rows.

Each column sits at one x and says what the NMOS row and the PMOS row have there:
  G(n, p)    a gate (poly) with input net n in the NMOS row and p in the PMOS row
             (None: no gate in that row); its poly contact lies between the devices and
             the ring's inner side, since poly never crosses a ring
  C(n, p)    a source/drain contact column on net n / p; "~" = diffusion continues
             without a contact; None = no diffusion in that row
  V(net)     a Metal1 bar crossing between the rings, on a Metal2 track: how a net
             gets from the NMOS row to the PMOS row (outputs, internal nets);
             V(net, track=False): an internal net's bar where the rules allow it
             (not a pin, so it need not stand on a track)
Diffusion runs are the stretches of consecutive non-None C/G entries of a row.

Routing follows from the nets (see route()): supply contacts strap to their rail, every
other net is joined along one strap track per row (the NMOS row's top, the PMOS row's
bottom) and one strap row between the rings; conflicts are caught by Magic, the kit's
DRC and both LVS runs, which every cell passes before it counts.
"""
from dataclasses import dataclass

from .. import JlcError
from .. import template as T
from ..geometry import Rect

SUPPLY = {"n": "VSS", "p": "VDD"}

# Metal1 rows between the rings for straps that join bars of one net.
MID_ROWS = {"low": (1.79, 1.95), "mid": (2.11, 2.27), "high": (2.43, 2.59)}
# The strap track of each row: NMOS row top, PMOS row bottom (Cont columns reach it).
NSTRAP = (T.NDEV_CONT_Y1 + T.M1_ENDCAP - T.M1_W, T.NDEV_CONT_Y1 + T.M1_ENDCAP)
PSTRAP = (T.PDEV_CONT_Y0 - T.M1_ENDCAP, T.PDEV_CONT_Y0 - T.M1_ENDCAP + T.M1_W)
HALF_PAD = T.CONT / 2 + T.CNT_D        # poly pad half width (0.15)
HALF_C = T.CONT / 2
V_HALF = 0.10                          # crossing bar half width
PIN_REACH = 0.12                       # an input bar widens this far to cover a track


@dataclass
class Col:
    kind: str              # g | c | v
    n: str | None = None
    p: str | None = None
    wn: float | None = None   # gate widths (per finger) for this gate, if not the cell's
    wp: float | None = None
    space: float = 0.0     # extra space before this column
    ln: float | None = None   # gate lengths, if not the kit's minimum (a sizing knob:
    lp: float | None = None   # L moves a stage's switching threshold unlike W does)
    track: bool = True        # a crossing bar on a Metal2 track (a pin's always is)


def half_l(col: Col, row: str | None = None) -> float:
    """Half the gate length of a gate column in `row` (both rows: the longer)."""
    if row is None:
        return max(half_l(col, "n"), half_l(col, "p"))
    return ((col.ln if row == "n" else col.lp) or T.GAT_L) / 2


def G(n, p="=", wn=None, wp=None, space=0.0, ln=None, lp=None) -> Col:
    return Col("g", n, n if p == "=" else p, wn, wp, space, ln, lp)


def C(n, p="=", space=0.0) -> Col:
    return Col("c", n, n if p == "=" else p, space=space)


def V(net, space=0.0, track=True) -> Col:
    return Col("v", net, net, space=space, track=track)


def _spec(col: Col, row: str):
    return col.n if row == "n" else col.p


def runs(cols: list[Col], row: str) -> list[list[int]]:
    """Diffusion runs of a row: lists of consecutive column indices."""
    out, cur = [], []
    for i, c in enumerate(cols):
        if c.kind != "v" and _spec(c, row) is not None:
            cur.append(i)
        else:
            if cur:
                out.append(cur)
            cur = []
    if cur:
        out.append(cur)
    return out


class ColumnCell:
    def __init__(self, name: str, cols: list[Col], wn: float, wp: float,
                 rows: dict[str, str] | None = None, pins: list[str] = (),
                 manual: tuple[str, ...] = (), m2_contacts: tuple[str, ...] = ()):
        self.name, self.cols, self.wn, self.wp, self.pins = name, cols, wn, wp, list(pins)
        self.rows = rows or {}
        # nets the cell routes itself between the rings (Metal2 trunks, see jumpers.py),
        # and nets whose row contacts are tied by Metal2 instead of a row strap
        self.manual, self.m2_contacts = set(manual), set(m2_contacts)
        self.err = lambda msg: JlcError(f"jlc_{name}", msg)
        self._check_spec()
        self.height = {r: self._heights(r) for r in "np"}
        self.x = self._place()

    def at(self, kind: str, n: str, p: str | None = "=") -> float:
        """x of the first column of this kind with these NMOS/PMOS nets (for the cell's own routing)."""
        p = n if p == "=" else p
        for c, x in zip(self.cols, self.x):
            if (c.kind, c.n, c.p) == (kind, n, p):
                return x
        raise self.err(f"no {kind} column with nets {n}/{p}")

    # -- description checks ---------------------------------------------------
    def _check_spec(self):
        for row in "np":
            for run in runs(self.cols, row):
                for end in (run[0], run[-1]):
                    c = self.cols[end]
                    if c.kind != "c" or _spec(c, row) == "~":
                        raise self.err(f"a diffusion run of the {row.upper()}MOS row must start and "
                                       f"end with a contact column (column {end})")
                for i in run:
                    c = self.cols[i]
                    if c.kind == "g" and _spec(c, row) is None:
                        raise self.err(f"column {i}: {row.upper()}MOS diffusion runs under a column "
                                       "without a gate")

    def _w(self, c: Col, row: str) -> float:
        w = (c.wn if row == "n" else c.wp) or (self.wn if row == "n" else self.wp)
        wmax = T.WN_MAX if row == "n" else T.WP_MAX
        if w > wmax + 1e-9 or w < 0.15:
            raise self.err(f"{row.upper()}MOS width {w} does not fit between the rings "
                           f"(0.15..{T.snap(wmax)} um per finger)")
        return w

    def _heights(self, row: str) -> dict[int, float]:
        """Diffusion height at each column of each run: a gate's own W."""
        h = {}
        for run in runs(self.cols, row):
            for k, i in enumerate(run):
                c = self.cols[i]
                if c.kind == "g":
                    h[i] = self._w(c, row)
            for k, i in enumerate(run):
                if self.cols[i].kind == "c":
                    near = [h[j] for j in run[max(0, k - 1):k + 2] if self.cols[j].kind == "g"]
                    # a contact spans its widest gate; bare diffusion between two gates
                    # takes the narrower one, so it never comes Gat.d-close to a poly
                    pick = min if _spec(self.cols[i], row) == "~" else max
                    h[i] = pick(near) if near else (self.wn if row == "n" else self.wp)
        return h

    # -- placement ------------------------------------------------------------
    def _min_dist(self, i: int, j: int) -> float:
        """Least centre distance from column j to a later column i."""
        a, b = self.cols[j], self.cols[i]
        d = 0.0
        for row in "np":
            sa, sb = _spec(a, row), _spec(b, row)
            same_run = any(i in r and j in r for r in runs(self.cols, row))
            kinds = {a.kind, b.kind}
            if kinds == {"c"} and sa not in (None, "~") and sb not in (None, "~"):
                d = max(d, 2 * HALF_C + (T.M1_S if sa != sb else 0))
                if not same_run:
                    d = max(d, 2 * (HALF_C + T.CONT_ENC_ACT) + T.ACT_B)
            if kinds == {"c", "g"} and sa is not None and sb is not None:
                ci, gi = (j, i) if a.kind == "c" else (i, j)
                if _spec(self.cols[ci], row) == "~":
                    pass                      # only diffusion here: the other row decides
                elif same_run:
                    wider = self.height[row][ci] > self.height[row][gi] + 1e-9
                    # a contact's diffusion wider than the gate keeps Gat.d from its poly
                    d = max(d, HALF_C + (T.CONT_ENC_ACT + T.GAT_D if wider else T.CNT_F)
                            + half_l(self.cols[gi], row))
                else:
                    d = max(d, HALF_C + T.CONT_ENC_ACT + T.GAT_D + half_l(self.cols[gi], row))
            if kinds == {"g"} and sa is not None and sb is not None:
                d = max(d, 2 * HALF_PAD + T.GAT_B)
            if "v" in kinds:
                other = b if a.kind == "v" else a
                vnet = (a if a.kind == "v" else b).n
                if other.kind == "g":
                    d = max(d, V_HALF + T.M1_S + T.CONT / 2)
                elif other.kind == "c" and _spec(other, row) not in (None, "~"):
                    d = max(d, V_HALF + HALF_C + (T.M1_S if _spec(other, row) != vnet else 0))
                elif other.kind == "v":
                    d = max(d, 2 * V_HALF + T.M1_S)
        return d

    def _place(self) -> list[float]:
        xs: list[float] = []
        for i, c in enumerate(self.cols):
            if c.kind == "v":
                x = V_HALF + T.M1_EDGE
            elif c.kind == "c":
                x = T.DIFF_X_MIN + T.CONT_ENC_ACT + HALF_C
            else:
                x = T.GATE_X_MIN + half_l(c)
            for j in range(i):
                x = max(x, xs[j] + self._min_dist(i, j))
            x += c.space
            if c.kind == "g" and c.n == c.p and c.n in self.pins and self._mid_count(c.n) == 1:
                # an input pin's bar must reach a Metal2 track: move right until it does
                off = (x - T.SITE_W / 2) % T.SITE_W
                if PIN_REACH - 0.005 < off < T.SITE_W - PIN_REACH:
                    x += T.SITE_W - PIN_REACH + 0.005 - off
            if c.kind == "v" and (c.track or c.n in self.pins):   # a pin bar stands on a Metal2 track
                x = T.site_x(max(0, int(-(-(x - T.SITE_W / 2 - 1e-9) // T.SITE_W))))
            xs.append(T.snap(round(x / 0.01 + 0.4999) * 0.01))   # Magic is happiest on 0.01
        return xs

    def width_sites(self) -> int:
        right = 0.0
        for i, c in enumerate(self.cols):
            x = self.x[i]
            if c.kind == "v":
                right = max(right, x + V_HALF + T.M1_EDGE)
            elif c.kind == "c":
                right = max(right, x + HALF_C + T.CONT_ENC_ACT + T.DIFF_X_MIN)
            else:
                right = max(right, x + half_l(c) + T.GATE_X_MIN, x + HALF_PAD + T.GAT_B / 2)
        return int(-(-(right - 1e-9) // T.SITE_W))

    # -- drawing --------------------------------------------------------------
    def diffusion(self) -> list[Rect]:
        out = []
        for row, layer in (("n", "ndiff"), ("p", "pdiff")):
            for run in runs(self.cols, row):
                items = []          # contacts and gates; bare "~" columns are just the gap
                for i in run:
                    c, x, h = self.cols[i], self.x[i], self.height[row][i]
                    if c.kind == "c" and _spec(c, row) == "~":
                        continue
                    half = HALF_C + T.CONT_ENC_ACT if c.kind == "c" else half_l(c, row)
                    items.append((x - half, x + half, h, c.kind))
                for k, (x0, x1, h, kind) in enumerate(items):
                    out.append(self._drect(layer, row, x0, x1, h))
                    if k + 1 == len(items):
                        continue
                    nx0, _, nh, nkind = items[k + 1]
                    if kind == nkind == "g" and abs(h - nh) > 1e-9:
                        # progressive sizing: the wider gate keeps its full width for
                        # Act.c beside it, then the diffusion steps down
                        if h > nh:
                            out += [self._drect(layer, row, x1, x1 + T.ACT_C_EXT, h),
                                    self._drect(layer, row, x1 + T.ACT_C_EXT, nx0, nh)]
                        else:
                            out += [self._drect(layer, row, x1, nx0 - T.ACT_C_EXT, h),
                                    self._drect(layer, row, nx0 - T.ACT_C_EXT, nx0, nh)]
                    elif nx0 > x1:
                        out.append(self._drect(layer, row, x1, nx0, min(h, nh)))
        return out

    def _drect(self, layer, row, x0, x1, h) -> Rect:
        if row == "n":
            return Rect(layer, x0, T.NMOS_Y0, x1, T.NMOS_Y0 + h)
        return Rect(layer, x0, T.PMOS_Y1 - h, x1, T.PMOS_Y1)

    def gates(self) -> list[Rect]:
        out = []
        for i, c in enumerate(self.cols):
            if c.kind != "g":
                continue
            x = self.x[i]
            for row in "np":
                net = _spec(c, row)
                if net is None:
                    continue
                if row == "n":
                    y0, y1, pc = T.NMOS_Y0 - T.GAT_C, T.NPC_Y0 + T.CONT + T.CNT_D, T.NPC_Y0
                else:
                    y0, y1, pc = T.PPC_Y0 - T.CNT_D, T.PMOS_Y1 + T.GAT_C, T.PPC_Y0
                hl = half_l(c, row)
                out += [Rect("poly", x - hl, y0, x + hl, y1),
                        Rect("poly", x - HALF_PAD, pc - T.CNT_D, x + HALF_PAD, pc + T.CONT + T.CNT_D),
                        Rect("pc", x - HALF_C, pc, x + HALF_C, pc + T.CONT)]
        return out

    def _strap_spans(self, row: str) -> dict[str, tuple[float, float]]:
        """x span of each non-supply net's strap along a row's strap track."""
        xs: dict[str, list[float]] = {}
        for i, c in enumerate(self.cols):
            net = _spec(c, row)
            if c.kind == "c" and net not in (None, "~", SUPPLY[row]) and net not in self.m2_contacts:
                xs.setdefault(net, []).append(self.x[i])
            if c.kind == "v" and self._net_in_row(net, row):
                xs.setdefault(net, []).append(self.x[i])
        return {n: (min(v), max(v)) for n, v in xs.items() if len(v) > 1}

    def _net_in_row(self, net: str, row: str) -> bool:
        return any(c.kind == "c" and _spec(c, row) == net for c in self.cols)

    def contacts(self) -> list[Rect]:
        out = []
        for row, layer in (("n", "ndc"), ("p", "pdc")):
            spans = self._strap_spans(row)
            for i, c in enumerate(self.cols):
                net = _spec(c, row)
                if c.kind != "c" or net in (None, "~"):
                    continue
                x, h = self.x[i], self.height[row][i]
                if row == "n":
                    lo, hi = T.NMOS_Y0 + T.CONT_ENC_ACT, min(T.NMOS_Y0 + h - T.CONT_ENC_ACT, T.NDEV_CONT_Y1)
                else:
                    lo, hi = max(T.PMOS_Y1 - h + T.CONT_ENC_ACT, T.PDEV_CONT_Y0), T.PMOS_Y1 - T.CONT_ENC_ACT
                crossed = any(a - 1e-9 <= x <= b + 1e-9 for n, (a, b) in spans.items() if n != net)
                if net in self.m2_contacts:
                    # tied by a Metal2 trunk: Metal1 only over the cut, clear of a crossing strap
                    if crossed and row == "n":
                        hi = min(hi, NSTRAP[0] - T.M1_S - T.M1_ENDCAP)
                    if crossed and row == "p":
                        lo = max(lo, PSTRAP[1] + T.M1_S + T.M1_ENDCAP)
                    m0, m1 = lo - T.M1_ENDCAP, hi + T.M1_ENDCAP
                elif net == SUPPLY[row]:
                    if crossed and row == "n":
                        hi = min(hi, NSTRAP[0] - T.M1_S - T.M1_ENDCAP)
                    if crossed and row == "p":
                        lo = max(lo, PSTRAP[1] + T.M1_S + T.M1_ENDCAP)
                    rail = T.VSS_Y if row == "n" else T.VDD_Y
                    m0, m1 = (rail, hi + T.M1_ENDCAP) if row == "n" else (lo - T.M1_ENDCAP, rail)
                elif crossed:
                    raise self.err(f"column {i}: a strap of another net crosses the "
                                   f"{row.upper()}MOS contact of {net}")
                else:
                    m0, m1 = (lo - T.M1_ENDCAP, NSTRAP[1]) if row == "n" else (PSTRAP[0], hi + T.M1_ENDCAP)
                if hi - lo < T.CONT - 1e-9:
                    raise self.err(f"column {i}: no room for a {row.upper()}MOS contact on {net}")
                out += [Rect(layer, x - HALF_C, lo, x + HALF_C, hi),
                        Rect("m1", x - HALF_C, m0, x + HALF_C, m1, net)]
        return out

    def route(self, pins: list[str]) -> list[Rect]:
        out = []
        for row, (y0, y1) in (("n", NSTRAP), ("p", PSTRAP)):
            for net, (a, b) in self._strap_spans(row).items():
                out.append(Rect("m1", a - HALF_C, y0, b + HALF_C, y1, net))
        # Between the rings: gate pads, their bars, crossing bars and the strap rows.
        mids: dict[str, list[float]] = {}
        for i, c in enumerate(self.cols):
            x = self.x[i]
            if c.kind == "v":
                # always the whole way between the strap tracks: it is a pin as well
                out.append(Rect("m1", x - V_HALF, NSTRAP[0], x + V_HALF, PSTRAP[1], c.n))
                if c.n not in self.manual:
                    mids.setdefault(c.n, []).append(x)
            if c.kind != "g":
                continue
            npad = (T.NPC_M1_Y0, T.NPC_Y0 + T.CONT + T.M1_ENDCAP)
            ppad = (T.PPC_Y0 - T.M1_ENDCAP, T.PPC_M1_Y1)
            if c.n is not None and c.n == c.p:
                out.append(self._bar(c.n, x, npad[0], ppad[1], pins))
                if c.n not in self.manual:
                    mids.setdefault(c.n, []).append(x)
                continue
            for net, (p0, p1), below in ((c.n, npad, True), (c.p, ppad, False)):
                if net is None:
                    continue
                out.append(Rect("m1", x - HALF_C, p0, x + HALF_C, p1, net))
                if self._mid_count(net) > 1 and net not in self.manual:
                    r0, r1 = self._row(net)
                    out.append(self._bar(net, x, p0 if below else r0, r1 if below else p1, pins))
                    mids.setdefault(net, []).append(x)
        for net, xs in mids.items():
            if len(xs) > 1:
                r0, r1 = self._row(net)
                out.append(Rect("m1", min(xs) - HALF_C, r0, max(xs) + HALF_C, r1, net))
        return out

    def _mid_count(self, net: str) -> int:
        return sum(1 for c in self.cols if (c.kind == "v" and c.n == net) or
                   (c.kind == "g" and net in (c.n, c.p)))

    def _row(self, net: str) -> tuple[float, float]:
        return MID_ROWS[self.rows.get(net, "mid")]

    def _bar(self, net, x, y0, y1, pins) -> Rect:
        """A gate bar; an input pin's bar widens to cover the nearest Metal2 track."""
        a, b = x - HALF_C, x + HALF_C
        if net in pins:
            k = round((x - T.SITE_W / 2) / T.SITE_W)
            t = T.site_x(k)
            if abs(t - x) <= PIN_REACH:
                a, b = min(a, t - HALF_C), max(b, t + HALF_C)
        return Rect("m1", a, y0, b, y1, net)

    def rects(self, pins: list[str], extra=None) -> list[Rect]:
        out = self.diffusion() + self.gates() + self.contacts() + self.route(pins)
        if extra is not None:
            out += extra(self)      # the cell's own routing of the manual nets, from the placed columns
        self._check_metal(out)
        return out

    def _check_metal(self, rects: list[Rect]):
        """Metal of different nets must keep its space (M1.b, M2.b): a short or a squeeze
        here is a description error, reported by net before any tool runs."""
        for layer, space in (("m1", T.M1_S), ("metal2", T.M2_S)):
            shapes = [r for r in rects if r.layer == layer]
            for k, a in enumerate(shapes):
                for b in shapes[k + 1:]:
                    if a.net == b.net:
                        continue
                    dx = max(b.x0 - a.x1, a.x0 - b.x1, 0)
                    dy = max(b.y0 - a.y1, a.y0 - b.y1, 0)
                    if (dx * dx + dy * dy) ** 0.5 < space - 1e-9:
                        raise self.err(f"{layer} of {a.net} and {b.net} closer than {space} um "
                                       f"near x {T.snap(max(a.x0, b.x0))}, y {T.snap(max(a.y0, b.y0))}")


def column_cell(name: str, cols: list[Col], wn: float, wp: float, pins, function: dict,
                description: str, kit_cell: str | None = None, rows: dict | None = None,
                min_sites: int = 1, manual: tuple[str, ...] = (), m2_contacts: tuple[str, ...] = (),
                extra=None):
    """A Cell from a column description (sites from the placement).  `manual` nets are
    routed between the rings by `extra(cc)` (Metal2 trunks) instead of Metal1 strap rows."""
    from .base import Cell
    signal = [p.name for p in pins if p.use == "signal"]
    cc = ColumnCell(name, cols, wn, wp, rows, signal, manual, m2_contacts)
    return Cell(name=name, sites=max(min_sites, cc.width_sites()), kind="logic", pins=list(pins),
                rects=cc.rects(signal, extra), function=function, description=description,
                kit_cell=kit_cell)
