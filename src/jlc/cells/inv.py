"""Inverters jlc_inv_1/2/4/8: drive n = n fingers of the kit inv_1's devices (Wn 0.74,
Wp 1.12), sharing source columns; never one wide device that would break the rings."""
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell

WN, WP = 0.74, 1.12


def inverter(drive: int):
    cols = [C("VSS", "VDD")]
    for k in range(drive):
        cols += [G("A"), C("Y") if k % 2 == 0 else C("VSS", "VDD")]
    cols.append(V("Y"))
    return column_cell(f"inv_{drive}", cols, WN, WP, [Pin("A", "input"), Pin("Y", "output"), *POWER_PINS],
                       {"Y": "!A"}, f"Inverter, drive {drive} ({drive} finger{'s' if drive > 1 else ''}).",
                       kit_cell=f"sg13g2_inv_{drive}")


def build_1(): return inverter(1)
def build_2(): return inverter(2)
def build_4(): return inverter(4)
def build_8(): return inverter(8)
