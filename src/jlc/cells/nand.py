"""NAND gates.  Series NMOS stack sized progressively (the device nearest VSS widest,
M1 > M2 > ..., as the lecture notes "Combinational Logic: Static versus Dynamic" size a
stack), the critical input A on the device nearest Y (their transistor ordering)."""
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell

WP = 1.12


def build_2():
    cols = [C("VSS", "Y"), G("B", wn=0.78), C("~", "VDD"), G("A", wn=0.70), C("Y"), V("Y")]
    return column_cell("nand2_1", cols, 0.74, WP, [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output"),
                       *POWER_PINS], {"Y": "!(A*B)"},
                       "2-input NAND, drive 1; A (nearest Y) takes the critical input (which arc is fastest: datasheet).",
                       kit_cell="sg13g2_nand2_1")


def build_4():
    cols = [C("VSS", "Y"), G("D", wn=0.78), C("~", "VDD"), G("C", wn=0.74), C("~", "Y"),
            G("B", wn=0.70), C("~", "VDD"), G("A", wn=0.66), C("Y"), V("Y")]
    pins = [Pin(p, "input") for p in "ABCD"] + [Pin("Y", "output"), *POWER_PINS]
    return column_cell("nand4_1", cols, 0.74, WP, pins, {"Y": "!(A*B*C*D)"},
                       "4-input NAND, drive 1; A (nearest Y) takes the critical input (which arc is fastest: datasheet).",
                       kit_cell="sg13g2_nand4_1")
