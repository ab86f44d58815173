"""A CML block as data: rectangles, ports (on Metal1 or Metal2), net labels, its box,
and the device sizes read from its schematic (written as source)."""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ... import JlcError
from ... import template as T
from ...geometry import Rect
from .. import get
from . import rules as R


@dataclass(frozen=True)
class Port:
    name: str
    direction: str        # input | output | inout
    use: str              # signal | power | ground
    layer: str            # m1 | metal2
    x: float
    y: float


@dataclass
class Block:
    name: str             # short name: cml_buf
    width: float
    height: float
    rects: list[Rect]
    ports: list[Port]
    labels: list[tuple[str, str, float, float]] = field(default_factory=list)  # net, layer, x, y

    @property
    def full_name(self) -> str:
        return f"jlc_{self.name}"

    @property
    def schematic(self) -> Path:
        return get(self.name).schematic


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple[str, ...]
    model: str
    w: float
    l: float
    ng: int | None = None     # fingers, where the schematic states them (the tail and the diode)


def _um(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)(u?)", v)
    if not m:
        raise JlcError(None, f"cannot read the size {v!r}")
    return float(m.group(1)) * (1 if m.group(2) else 1e6)


def devices(cell_name: str) -> dict[str, Device]:
    """Devices of a CML schematic by name without the X: MP1 -> Device(...)."""
    out = {}
    for line in get(cell_name).schematic.read_text().splitlines():
        w = line.split()
        if not w or w[0][0] not in "Xx":
            continue
        n = 5 if len(w) > 5 and w[5].startswith("sg13_") else 4     # MOS: d g s b model; rppd: a b sub model
        params = dict(p.split("=", 1) for p in w[n + 1:] if "=" in p)
        out[w[0][1:]] = Device(w[0][1:], tuple(w[1:n]), w[n], _um(params["w"]), _um(params["l"]),
                               int(float(params["ng"])) if "ng" in params else None)
    return out


def finger_count(w: float, step: int = 1) -> int:
    """The fewest fingers of at most FINGER_W_MAX for a width w, a multiple of `step`."""
    nf = max(1, math.ceil(w / R.FINGER_W_MAX - 1e-9))
    return -(-nf // step) * step


def fingers(dev: Device, step: int = 1) -> tuple[int, float]:
    """Finger count and finger width of a device: the schematic's ng where it states one
    (the mirror's ratio is simulated with it, so the layout must draw exactly that), else
    the fewest fingers of at most FINGER_W_MAX; a multiple of `step`: 2 for tails (VSS at
    both ends) and the halves of an ABBA pair (pair_nets), 4 for quad_nets' unit."""
    if dev.ng:
        nf = dev.ng
        if nf % step or dev.w / nf > R.FINGER_W_MAX + 1e-9:
            raise JlcError(None, f"{dev.name}: ng={nf} for w={dev.w} does not fit the block template "
                                 f"(a multiple of {step}, finger at most {R.FINGER_W_MAX} um)")
    else:
        nf = finger_count(dev.w, step)
    wf = T.snap(dev.w / nf)
    if abs(wf * nf - dev.w) > 1e-6:
        raise JlcError(None, f"{dev.name}: width {dev.w} does not split into {nf} fingers on the {T.GRID} grid")
    return nf, wf


def on_grid(v: float, step: float = 0.01) -> float:
    """Magic is happiest on 0.01 um: place row origins there."""
    return round(round(v / step) * step, 4)
