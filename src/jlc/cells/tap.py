"""jlc_tap: the template's rings and rail taps only, one site wide."""
from .base import POWER_PINS, Cell


def build() -> Cell:
    return Cell(name="tap", sites=1, kind="tap", pins=list(POWER_PINS),
                description="Tap cell: ring taps to VDD and VSS, no devices.")
