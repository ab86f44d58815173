"""Tie cells: the output device's gate is held by a diode-connected device, never wired
to a rail.  tiehi: NMOS diode holds X low, PMOS X-gated pulls HI to VDD; tielo mirrors it."""
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell


def build_hi():
    cols = [V("X"), C("X", "VDD"), G("X"), C("VSS", "HI"), V("HI")]
    return column_cell("tiehi", cols, 0.36, 1.12, [Pin("HI", "output"), *POWER_PINS], {"HI": "1"},
                       "Tie high: HI = VDD through a PMOS whose gate a diode-connected NMOS holds low.",
                       kit_cell="sg13g2_tiehi")


def build_lo():
    cols = [V("X"), C("VSS", "X"), G("X"), C("LO", "VDD"), V("LO")]
    return column_cell("tielo", cols, 0.74, 0.50, [Pin("LO", "output"), *POWER_PINS], {"LO": "0"},
                       "Tie low: LO = VSS through an NMOS whose gate a diode-connected PMOS holds high.",
                       kit_cell="sg13g2_tielo")
