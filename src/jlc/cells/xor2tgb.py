"""jlc_xor2tgb_1: X = A ^ B, the transmission-gate XOR with an output inverter (8 T).

The core is xor2tg_1's six transistors with B and Bn swapped, so it makes the XNOR
Xn = !(A ^ B) on an internal node: B = 0: the pair on A is an inverter between Bn and B
(Xn = !A) and the gate is off; B = 1: that pair is off and the transmission gate passes
A (Xn = A).  The output inverter Xn -> X drives X from the rails in every input state, so
X's delay and A's input capacitance do not depend on the load or on A's driver: its
NLDM arcs hold for any driver, unlike xor2tg_1 (whose X is passed from A).

The output inverter sits at the left and shares its supply contacts with B's inverter.
B and Bn swap sides between the rows at the transmission gate, A crosses Xn and Xn
runs back to the output inverter's gate: all four run on Metal2 trunks (jumpers.py),
B also down to the NMOS source of the pair on A.
"""
from .. import template as T
from ..geometry import Rect
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell
from .jumpers import H, NPAD, PPAD, trunk, via

WN, WP = 0.74, 1.12
# Metal2 lanes: B and Bn at the height of the gate's NMOS / PMOS pad (a Via1 right on each
# pad, which a short branch would leave below M1.d's area), A and Xn between them.
Y_B, Y_BN = round((NPAD[0] + NPAD[1]) / 2, 3), round((PPAD[0] + PPAD[1]) / 2, 3)
Y_A, Y_XN = 1.93, 2.34
Y_BS = 0.70                                      # Via1 on B's NMOS source contact, low: clear of Bn's bar


def columns():
    return [V("X"), C("X"), G("Xn"), C("VSS", "VDD"),                  # output inverter Xn -> X
            G("B"), C("Bn"), V("Bn", track=False),                      # inverter B -> Bn
            C("B", "Bn"), G("A"), C("Xn"), V("Xn"),                     # the pair on A
            C("Xn"), G("B", "Bn"), C("A"), V("A")]                      # the gate passing A


def jumpers(cc):
    xn_gate, xn_v = cc.at("g", "Xn"), cc.at("v", "Xn")
    b_bar, bn_bar = cc.at("g", "B"), cc.at("v", "Bn")
    a_bar, a_v = cc.at("g", "A"), cc.at("v", "A")
    tg, b_src = cc.at("g", "B", "Bn"), cc.at("c", "B", "Bn")
    width = cc.width_sites() * T.SITE_W
    # B's spur ends at its trunk's top edge: a Via1 end cap there would come M2.b-close
    # to the next lane, which passes over this x.
    spur_b = Rect("metal2", b_src - T.M2_W / 2, Y_BS - H - T.V1_ENDCAP, b_src + T.M2_W / 2,
                  Y_B + T.M2_W / 2, "B")
    return [*trunk("B", Y_B, [b_bar], pads=((tg, "n"),), across=True),
            spur_b, *via("B", b_src, Y_BS),
            *trunk("A", Y_A, [a_bar, a_v], width=width),
            *trunk("Xn", Y_XN, [xn_gate, xn_v]),
            *trunk("Bn", Y_BN, [bn_bar], pads=((tg, "p"),), across=True)]


def build():
    pins = [Pin("A", "input"), Pin("B", "input"), Pin("X", "output"), *POWER_PINS]
    return column_cell("xor2tgb_1", columns(), WN, WP, pins, {"X": "(A^B)"},
                       "2-input XOR, drive 1, output-buffered: the transmission-gate XNOR core "
                       "(B's inverter inside) and an output inverter, so X is always driven "
                       "from the rails, never passed from an input.",
                       kit_cell="sg13g2_xor2_1", manual=("A", "B", "Bn", "Xn"), extra=jumpers)
