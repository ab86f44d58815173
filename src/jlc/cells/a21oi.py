"""jlc_a21oi_1: Y = !((A1*A2)+B1).  NMOS: A1-A2 in series (A2 nearest VSS, widest) beside
B1; PMOS: A1 || A2 from VDD (widest) in series with B1 to Y."""
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell


def build():
    cols = [C("VSS", "n1"), G("A2", wn=0.78, wp=1.44), C("~", "VDD"), G("A1", wn=0.70, wp=1.44),
            C("Y", "n1"), G("B1", wn=0.74, wp=1.32), C("VSS", "Y"), V("Y")]
    pins = [Pin("A1", "input"), Pin("A2", "input"), Pin("B1", "input"), Pin("Y", "output"), *POWER_PINS]
    return column_cell("a21oi_1", cols, 0.74, 1.44, pins, {"Y": "!((A1*A2)+B1)"},
                       "2-1 AND-OR-invert, drive 1; A1 (nearest Y in the NMOS stack) takes the critical input (which arc is fastest: datasheet).",
                       kit_cell="sg13g2_a21oi_1")
