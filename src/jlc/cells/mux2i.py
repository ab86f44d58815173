"""jlc_mux2i_1: Y = !(S ? A1 : A0), the transmission-gate 2:1 mux of the textbook chapter
"Designing Combinational Logic Gates in CMOS" (Fig. 4.22)
with its select inverter inside and an output inverter, so Y is driven from the rails in
every input state and the inputs see the same load whatever Y drives.

Each transmission gate takes S on one device and Sn on the other, so S and Sn swap
sides between the NMOS and the PMOS row: they cross on Metal2 trunks (jumpers.py).
"""
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell
from .jumpers import NPAD, branch, trunk

WN, WP = 0.74, 1.12
Y_S, Y_SN, Y_M = 2.00, 2.50, 1.52      # Metal2 lanes of S, Sn (to the PMOS pads) and m
Y_SN_PAD = round((NPAD[0] + NPAD[1]) / 2, 3)   # Sn to TG0's NMOS pad, at the pad's height


def columns():
    return [C("VSS", "VDD"), G("S"), C("Sn"), V("Sn"),                  # select inverter
            V("A0"), C("A0"), G("Sn", "S"), C("m"), V("m"),             # TG0: passes A0 when S = 0
            C("m"), G("S", "Sn"), C("A1"), V("A1"),                     # TG1: passes A1 when S = 1
            C("VSS", "VDD"), G("m"), C("Y"), V("Y")]                    # output inverter


def jumpers(cc):
    s_bar, sn_bar = cc.at("g", "S"), cc.at("v", "Sn")
    tg0, tg1 = cc.at("g", "Sn", "S"), cc.at("g", "S", "Sn")
    m_bar, m_gate = cc.at("v", "m"), cc.at("g", "m")
    return [*trunk("Sn", Y_SN_PAD, [sn_bar], pads=((tg0, "n"),), across=True),
            branch("S", tg0, "p", Y_S), branch("S", tg1, "n", Y_S),
            *trunk("S", Y_S, [s_bar, tg0, tg1]),
            branch("Sn", tg1, "p", Y_SN), *trunk("Sn", Y_SN, [sn_bar, tg1]),
            *trunk("m", Y_M, [m_bar, m_gate])]


def build():
    pins = [Pin("A0", "input"), Pin("A1", "input"), Pin("S", "input"), Pin("Y", "output"), *POWER_PINS]
    return column_cell("mux2i_1", columns(), WN, WP, pins, {"Y": "!((A0*!S)+(A1*S))"},
                       "Inverting 2:1 mux, drive 1: transmission gates with the select inverter "
                       "and an output inverter inside.",
                       kit_cell="sg13g2_mux2_1", manual=("S", "Sn", "m"), extra=jumpers)
