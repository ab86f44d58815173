"""jlc_nor2_1: series PMOS stack sized progressively (nearest VDD widest), A nearest Y."""
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell


def build():
    cols = [C("Y", "VDD"), G("B", wp=1.44), C("VSS", "~"), G("A", wp=1.32), C("Y"), V("Y")]
    return column_cell("nor2_1", cols, 0.74, 1.44, [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output"),
                       *POWER_PINS], {"Y": "!(A+B)"},
                       "2-input NOR, drive 1; A (nearest Y) takes the critical input (which arc is fastest: datasheet).",
                       kit_cell="sg13g2_nor2_1")
