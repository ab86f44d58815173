"""A cell as data: devices, sizes, placement and Metal1 routing on the row template.

The frame (rails, guard rings, taps, NWell) comes from the template alone; a cell
adds its transistor stacks and routing.  validate() turns a bad description into
a JlcError naming the cell, before anything is drawn.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import JlcError
from .. import template as T
from ..geometry import Rect

CELL_DIR = Path(__file__).parent


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str      # input | output | inout
    use: str = "signal"  # signal | power | ground


POWER_PINS = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))


@dataclass(frozen=True)
class Mos:
    """One schematic transistor: drain, gate, source nets, W and L in um."""
    d: str
    g: str
    s: str
    w: float
    l: float


def read_mos(schematic: Path) -> list[Mos]:
    """The MOS devices of a schematic: drain, gate, source, W and L (um), in its order."""
    out = []
    for line in schematic.read_text().splitlines():
        f = line.split()
        if len(f) > 5 and f[0][0] in "Xx" and f[5].startswith("sg13_lv_"):
            size = dict(re.findall(r"\b(\w+)=([\d.]+)u", line.lower()))
            out.append(Mos(f[1], f[2], f[3], float(size["w"]), float(size["l"])))
    return out


@dataclass
class Cell:
    name: str                      # short name, e.g. inv_1 -> jlc_inv_1
    sites: int
    kind: str                      # logic | tap | fill
    pins: list[Pin]
    rects: list[Rect] = field(default_factory=list)
    function: dict[str, str] = field(default_factory=dict)   # output -> Verilog expr
    tapped: bool = True            # rail-side ring contacts (tapless fillers: False)
    description: str = ""
    kit_cell: str | None = None    # the kit's nearest cell, for comparison only

    @property
    def full_name(self) -> str:
        return f"jlc_{self.name}"

    @property
    def width(self) -> float:
        return T.snap(self.sites * T.SITE_W)

    @property
    def schematic(self) -> Path:
        return CELL_DIR / f"{self.name}.spice"

    @property
    def inputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p.name for p in self.pins if p.direction == "output"]

    def mos(self) -> list["Mos"]:
        """The MOS devices of the schematic written as source (the one place their W/L are written)."""
        return read_mos(self.schematic)

    @property
    def pass_pins(self) -> list[str]:
        """Inputs on a transistor's source or drain in the schematic: they feed a node of the
        cell through a channel (a transmission gate), not only gates."""
        sd = {n for m in self.mos() for n in (m.d, m.s)}
        return [p for p in self.inputs if p in sd]

    @property
    def fed_outputs(self) -> list[str]:
        """Outputs on a channel whose other side is an input: driven from that input's driver,
        so no table measured with one driver holds for another (Liberty dont_use)."""
        fed = {a for m in self.mos() for a, b in ((m.d, m.s), (m.s, m.d)) if b in self.inputs}
        return [o for o in self.outputs if o in fed]

    def all_rects(self) -> list[Rect]:
        return frame(self.width, self.tapped) + self.rects

    def net_m1(self, net: str) -> list[Rect]:
        return [r for r in self.all_rects() if r.layer == "m1" and r.net == net]

    def validate(self) -> "Cell":
        err = lambda msg: JlcError(self.full_name, msg)
        if not isinstance(self.sites, int) or self.sites < 1:
            raise err(f"width must be a whole number of {T.SITE_W} um sites, got {self.sites!r}")
        if self.kind not in ("logic", "tap", "fill"):
            raise err(f"unknown kind {self.kind!r}")
        if not self.schematic.exists():
            raise err(f"schematic {self.schematic.name} (written as source) is missing")
        w = self.width
        for r in self.rects:
            if r.layer in ("ndiff", "pdiff", "ndc", "pdc"):
                if r.x0 < T.DIFF_X_MIN - 1e-9 or r.x1 > w - T.DIFF_X_MIN + 1e-9:
                    raise err(f"{r.layer} at x {r.x0}..{r.x1} does not fit between the ring sides "
                              f"(allowed {T.DIFF_X_MIN}..{T.snap(w - T.DIFF_X_MIN)})")
            if r.layer in ("ndiff", "ndc") and (r.y0 < T.NMOS_Y0 - 1e-9 or r.y1 > T.NMOS_Y1_MAX + 1e-9):
                raise err(f"NMOS {r.layer} at y {r.y0}..{r.y1} is outside the NMOS window "
                          f"{T.NMOS_Y0}..{T.NMOS_Y1_MAX} (W <= {T.snap(T.WN_MAX)} um per finger)")
            if r.layer in ("pdiff", "pdc") and (r.y0 < T.PMOS_Y0_MIN - 1e-9 or r.y1 > T.PMOS_Y1 + 1e-9):
                raise err(f"PMOS {r.layer} at y {r.y0}..{r.y1} is outside the PMOS window "
                          f"{T.PMOS_Y0_MIN}..{T.PMOS_Y1} (W <= {T.snap(T.WP_MAX)} um per finger)")
            if r.layer == "metal2" and (r.x0 < T.M2_EDGE - 1e-9 or r.x1 > w - T.M2_EDGE + 1e-9):
                raise err(f"Metal2 of net {r.net} at x {r.x0}..{r.x1} comes closer than "
                          f"{T.M2_EDGE} um to the cell edge")
            if r.layer == "m1" and r.net not in ("VDD", "VSS"):
                if r.x0 < T.M1_EDGE - 1e-9 or r.x1 > w - T.M1_EDGE + 1e-9:
                    raise err(f"Metal1 of net {r.net} at x {r.x0}..{r.x1} comes closer than "
                              f"{T.M1_EDGE} um to the cell edge")
        for p in self.pins:
            if p.use != "signal":
                continue
            shapes = self.net_m1(p.name)
            if not shapes:
                raise err(f"pin {p.name} has no Metal1 shape")
            tracks = [T.site_x(k) for k in range(self.sites)]
            if not any(r.contains_x(x) and r.width >= T.M1_W for r in shapes for x in tracks):
                raise err(f"pin {p.name} covers no Metal2 track x (0.24 + 0.48 k)")
        return self


def frame(width: float, tapped: bool) -> list[Rect]:
    """Rails, both guard rings, their taps and the NWell of a cell `width` wide."""
    h, s = T.RING_W / 2, T.CONT / 2
    x0, x1 = -h, width + h
    rects = [
        Rect("nwell", -T.NWELL_X_EXT, T.NWELL_Y0, width + T.NWELL_X_EXT, T.NWELL_Y1),
        Rect("m1", 0, T.VSS_Y - T.RAIL_W / 2, width, T.VSS_Y + T.RAIL_W / 2, "VSS"),
        Rect("m1", 0, T.VDD_Y - T.RAIL_W / 2, width, T.VDD_Y + T.RAIL_W / 2, "VDD"),
    ]
    for layer, ya, yb, ma, mb in (
        ("psubdiff", T.PRING_Y0, T.PRING_Y1, T.PRING_MID_Y0, T.PRING_MID_Y1),
        ("nsubdiff", T.NRING_MID_Y0, T.NRING_MID_Y1, T.NRING_Y0, T.NRING_Y1),
    ):
        lo, hi = min(ya, ma), max(yb, mb)
        rects += [
            Rect(layer, x0, ya, x1, yb),                 # one horizontal side
            Rect(layer, x0, ma, x1, mb),                 # the other
            Rect(layer, -h, lo, h, hi),                  # left side, shared with the neighbour
            Rect(layer, width - h, lo, width + h, hi),   # right side
        ]
    if tapped:
        for k in range(round(width / T.SITE_W)):
            x = T.site_x(k)
            rects.append(Rect("psc", x - s, T.VSS_Y - s, x + s, T.VSS_Y + s))
            rects.append(Rect("nsc", x - s, T.VDD_Y - s, x + s, T.VDD_Y + s))
    return rects
