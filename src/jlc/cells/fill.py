"""Fillers jlc_fill_1/2/4: continue rails and rings, no taps (tapless), no devices."""
from .base import POWER_PINS, Cell


def filler(sites: int) -> Cell:
    return Cell(name=f"fill_{sites}", sites=sites, kind="fill", pins=list(POWER_PINS), tapped=False,
                kit_cell=f"sg13g2_fill_{sites}",
                description="Filler: continues rails and rings, no taps, no devices.")


def build(): return filler(1)
def build_2(): return filler(2)
def build_4(): return filler(4)
