"""Rectangles on Magic layers; the only geometry the cells are made of."""
from dataclasses import dataclass

from .template import snap


@dataclass(frozen=True)
class Rect:
    layer: str            # Magic layer name (ndiff, poly, m1, ndc, psubdiff, ...)
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None   # for Metal1: the net it carries (pins, LEF, checks)

    def __post_init__(self):
        for f in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, f, snap(getattr(self, f)))
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle on {self.layer}: {self}")

    @property
    def width(self) -> float:
        return snap(self.x1 - self.x0)

    @property
    def height(self) -> float:
        return snap(self.y1 - self.y0)

    def contains_x(self, x: float) -> bool:
        return self.x0 <= x <= self.x1
