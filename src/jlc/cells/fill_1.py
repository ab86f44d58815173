"""jlc_fill_1: filler, one site wide, tapless (rings continue, no rail contacts)."""
from .base import POWER_PINS, Cell


def build() -> Cell:
    return Cell(name="fill_1", sites=1, kind="fill", pins=list(POWER_PINS), tapped=False,
                kit_cell="sg13g2_fill_1",
                description="Filler: continues rails and rings, no taps, no devices.")
