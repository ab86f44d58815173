"""Clock buffers jlc_clkbuf_2/4/8: two inverter stages sized for EQUAL tpLH and tpHL.

The NMOS widths of both stages were chosen by simulation on the extracted netlist
(`jlc tune-clkbuf`, reports/clkbuf_tuning.md), at typ and checked at slow; the PMOS
fingers take the widest the template allows.
"""
import json
from pathlib import Path

from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell

WP = 1.44
# drive -> fingers and per-finger widths (f1, wn1, wp1, f2, wn2, wp2), written by the tuning
SIZES_FILE = Path(__file__).with_name("clkbuf_sizes.json")
SIZES = {int(k): tuple(v) for k, v in json.loads(SIZES_FILE.read_text()).items()}


def columns(f1, wn1, wp1, f2, wn2, wp2):
    cols = [C("VSS", "VDD")]
    for k in range(f1):
        cols += [G("A", wn=wn1, wp=wp1), C("n1") if k % 2 == 0 else C("VSS", "VDD")]
    cols += [V("n1"), C("VSS", "VDD")]
    for k in range(f2):
        cols += [G("n1", wn=wn2, wp=wp2), C("X") if k % 2 == 0 else C("VSS", "VDD")]
    cols.append(V("X"))
    return cols


def clkbuf(drive: int, sizes=None):
    f1, wn1, wp1, f2, wn2, wp2 = sizes or SIZES[drive]
    return column_cell(f"clkbuf_{drive}", columns(f1, wn1, wp1, f2, wn2, wp2), max(wn1, wn2), WP,
                       [Pin("A", "input"), Pin("X", "output"), *POWER_PINS], {"X": "A"},
                       f"Clock buffer, drive {drive}: {f1}+{f2} fingers sized for equal rise and fall.",
                       kit_cell=f"sg13g2_buf_{drive}")


def build_2(): return clkbuf(2)
def build_4(): return clkbuf(4)
def build_8(): return clkbuf(8)
