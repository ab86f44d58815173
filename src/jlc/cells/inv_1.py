"""jlc_inv_1: Y = !A.  Wn 0.74 / Wp 1.12, as the kit's inv_1, inside the rings."""
from .. import template as T
from ..geometry import Rect
from .base import POWER_PINS, Cell, Pin, mos_stack

WN, WP = 0.74, 1.12


def build() -> Cell:
    x0 = T.DIFF_X_MIN + 0.005              # on the 0.01 grid Magic's lambda prefers
    items = [("c", "VSS"), ("g", "A"), ("c", "Y")]
    n = mos_stack("n", x0, items, WN)
    p = mos_stack("p", x0, [("c", "VDD"), ("g", "A"), ("c", "Y")], WP)
    (ns0, ns1), (nd0, nd1) = n.cont_x
    y_pin = T.site_x(2)                     # Y on the third Metal2 track
    a_pin = T.site_x(1)                     # A on the second
    routing = [
        Rect("m1", ns0, T.VSS_Y, ns1, n.cont_y[0], "VSS"),            # source to rail
        Rect("m1", ns0, p.cont_y[1], ns1, T.VDD_Y, "VDD"),
        Rect("m1", nd0, n.cont_y[0] - T.M1_ENDCAP, y_pin + 0.10, n.cont_y[1] + T.M1_ENDCAP, "Y"),
        Rect("m1", nd0, p.cont_y[0] - T.M1_ENDCAP, y_pin + 0.10, p.cont_y[1] + T.M1_ENDCAP, "Y"),
        Rect("m1", y_pin - 0.10, n.cont_y[0] - T.M1_ENDCAP, y_pin + 0.10, p.cont_y[1] + T.M1_ENDCAP, "Y"),
        Rect("m1", a_pin - 0.11, T.NPC_M1_Y0, a_pin + 0.15, T.PPC_M1_Y1, "A"),  # joins both poly contacts
    ]
    return Cell(
        name="inv_1", sites=4, kind="logic",
        pins=[Pin("A", "input"), Pin("Y", "output"), *POWER_PINS],
        rects=n.rects + p.rects + routing,
        function={"Y": "!A"},
        kit_cell="sg13g2_inv_1",
        description="Inverter, drive 1.",
    )
