"""jlc_xor2_1: X = A ^ B in complementary static CMOS (twelve transistors, dual pull-up and
pull-down networks as section 4.2.1 of the textbook chapter "Designing Combinational Logic
Gates in CMOS" builds them):
X = !(A*B + An*Bn) with both input inverters inside.  Pull-down: A-B in series beside
Bn-An in series, each stack widest at VSS (progressive sizing); pull-up: (A || B) from
VDD in series with (An || Bn), the VDD side widest.

A, B and their inverses each run from the inverters to the core on a Metal2 trunk of
their own; the pull-up's middle node p1 is tied by a Metal2 trunk over the PMOS row,
since X's strap crosses it in Metal1.
"""
from .. import template as T
from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell
from .jumpers import trunk

WN, WP = 0.74, 1.12          # the input inverters
LANES = {"A": 1.50, "B": 1.91, "An": 2.32, "Bn": 2.73}    # Metal2 lanes between the rings
Y_P1 = 4.10                  # Metal2 trunk of p1, over the PMOS contacts


def columns():
    return [V("An"), C("An"), G("A"), C("VSS", "VDD"), G("B"), C("Bn"), V("Bn"),     # inverters
            C("VSS", "p1"), G("A", wn=0.78, wp=1.44), C("~", "VDD"), G("B", wn=0.70, wp=1.44),
            C("X", "p1"), G("Bn", wn=0.70, wp=1.32), C("~", "X"), G("An", wn=0.78, wp=1.32),
            C("VSS", "p1"), V("X")]


def jumpers(cc):
    bars: dict[str, list[float]] = {}
    p1 = []
    for c, x in zip(cc.cols, cc.x):
        if c.kind in "gv" and c.n in LANES:
            bars.setdefault(c.n, []).append(x)
        if c.kind == "c" and c.p == "p1":
            p1.append(x)
    out = trunk("p1", Y_P1, p1)
    for net, y in LANES.items():
        out += trunk(net, y, bars[net], width=cc.width_sites() * T.SITE_W)
    return out


def build():
    pins = [Pin("A", "input"), Pin("B", "input"), Pin("X", "output"), *POWER_PINS]
    return column_cell("xor2_1", columns(), WN, WP, pins, {"X": "(A^B)"},
                       "2-input XOR, drive 1: complementary static CMOS, input inverters inside.",
                       kit_cell="sg13g2_xor2_1", manual=tuple(LANES), m2_contacts=("p1",),
                       extra=jumpers)
