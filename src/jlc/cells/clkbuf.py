"""Clock buffers jlc_clkbuf_2/4/8: two inverter stages sized for EQUAL tpLH and tpHL.

The widths of both stages and the stage-1 NMOS gate length were chosen by simulation
on the extracted netlist (`jlc tune-clkbuf`) at typ and slow.  Widths alone could not
hold 2 %: the ratio that centres stage 1's switching threshold (no input-slew term)
leaves a rise/fall offset that only stage 2's ratio could cancel, at the price of a
load term.  A longer stage-1 NMOS moves the threshold unlike a width does (its
threshold voltage and its current change by different amounts), which frees the
ratio to cancel the offset.
"""
import json
from pathlib import Path

from .base import POWER_PINS, Pin
from .columns import C, G, V, column_cell

WP = 1.44
# drive -> fingers, per-finger widths and the stage-1 NMOS length
# (f1, wn1, wp1, f2, wn2, wp2[, ln1]), written by the tuning
SIZES_FILE = Path(__file__).with_name("clkbuf_sizes.json")
SIZES = {int(k): tuple(v) for k, v in json.loads(SIZES_FILE.read_text()).items()}


def columns(f1, wn1, wp1, f2, wn2, wp2, ln1=None):
    cols = [C("VSS", "VDD")]
    for k in range(f1):
        cols += [G("A", wn=wn1, wp=wp1, ln=ln1), C("n1") if k % 2 == 0 else C("VSS", "VDD")]
    cols += [V("n1"), C("VSS", "VDD")]
    for k in range(f2):
        cols += [G("n1", wn=wn2, wp=wp2), C("X") if k % 2 == 0 else C("VSS", "VDD")]
    cols.append(V("X"))
    return cols


def clkbuf(drive: int, sizes=None):
    f1, wn1, wp1, f2, wn2, wp2, *ln1 = sizes or SIZES[drive]
    return column_cell(f"clkbuf_{drive}", columns(f1, wn1, wp1, f2, wn2, wp2, *ln1), max(wn1, wn2), WP,
                       [Pin("A", "input"), Pin("X", "output"), *POWER_PINS], {"X": "A"},
                       f"Clock buffer, drive {drive}: {f1}+{f2} fingers sized for equal rise and fall.",
                       kit_cell=f"sg13g2_buf_{drive}")


def build_2(): return clkbuf(2)
def build_4(): return clkbuf(4)
def build_8(): return clkbuf(8)
