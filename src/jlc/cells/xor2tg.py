"""jlc_xor2tg_1: X = A ^ B, the six-transistor transmission-gate XOR of the textbook chapter
"Designing Combinational Logic Gates in CMOS" (pass-transistor logic, Fig. 4.23).

B = 1: the pair on A is an inverter between B and Bn (X = !A) and the gate on A..X is off;
B = 0: that pair is off and the transmission gate passes A (X = A).  X always has a
path to a driven node, but through the gate it is A's driver that drives X: the A input
capacitance and the A-to-X delay depend on the load (see the XOR comparison report).

B and Bn swap sides between the rows at the transmission gate and A crosses X:
they run on Metal2 trunks (jumpers.py).
"""
from .. import template as T
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell
from .jumpers import branch, spur, trunk, via

WN, WP = 0.74, 1.12
Y_A, Y_BN, Y_B = 1.52, 2.00, 2.50     # Metal2 lanes
Y_BP = 3.75                            # Via1 on B's PMOS source contact, above the strap track


def columns():
    return [C("VSS", "VDD"), G("B"), C("Bn"), V("Bn"),                  # inverter B -> Bn
            C("Bn", "B"), G("A"), C("X"), V("X"),                       # the pair on A (M1, M2)
            C("X"), G("Bn", "B"), C("A"), V("A")]                      # the gate passing A (M3, M4)


def jumpers(cc):
    b_bar, bn_bar = cc.at("g", "B"), cc.at("v", "Bn")
    a_bar, a_v = cc.at("g", "A"), cc.at("v", "A")
    tg, b_src = cc.at("g", "Bn", "B"), cc.at("c", "Bn", "B")
    return [*trunk("A", Y_A, [a_bar, a_v], width=cc.width_sites() * T.SITE_W),
            branch("Bn", tg, "n", Y_BN), *trunk("Bn", Y_BN, [bn_bar, tg]),
            branch("B", tg, "p", Y_B), *trunk("B", Y_B, [b_bar, tg]),
            spur("B", b_src, Y_B, Y_BP), *via("B", b_src, Y_BP)]


def build():
    pins = [Pin("A", "input"), Pin("B", "input"), Pin("X", "output"), *POWER_PINS]
    return column_cell("xor2tg_1", columns(), WN, WP, pins, {"X": "(A^B)"},
                       "2-input XOR, drive 1: the six-transistor transmission-gate XOR "
                       "(B's inverter inside; X is passed from A when B = 0).",
                       kit_cell="sg13g2_xor2_1", manual=("A", "B", "Bn"), extra=jumpers)
