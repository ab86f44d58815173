"""Clock buffers jlc_clkbuf_2/4/8/16: two inverter stages whose tpLH and tpHL stay equal over
the region a clock tree runs in (input slew index 0..3 x load index 0..3), at every corner.

Three terms set a buffer's skew, and each has its own cure:
- the corner term: the N/P strength ratio drifts from corner to corner, and one stage's drift
  cancels the other's only as far as the two stages' delays are equal.  Stage 1 has 3/4 of
  stage 2's fingers (stage 2 has the drive's), so the stages' efforts are alike where a tree's
  inner buffers run (light loads, fan-outs of a few), at the price of a larger input
  capacitance than the kit's buf_N (whose stage 1 is a third of stage 2);
- the input-slew term: how far stage 1's switching threshold sits from VDD / 2.  Stage 1's
  NMOS is longer than the kit's minimum (0.15 um): a length moves a device's threshold voltage
  and its current by different amounts, so it moves the switching threshold where a width
  cannot without moving the rise/fall balance too;
- the load term: stage 2's P/N ratio.
The widths are found by simulation on the extracted netlist, on the Liberty's own bench and
on chains of the buffer (`jlc tune-clkbuf`, char/tune.py); reports/rowcells.md and
reports/matching.md hold what they give.

The schematic (clkbuf_N.spice) is the one place the sizes are written: the layout reads
them from it, and `jlc tune-clkbuf` writes it.
"""
from .base import CELL_DIR, POWER_PINS, Pin, read_mos
from .columns import C, G, V, column_cell

WP = 1.44


def schematic_path(drive: int):
    return CELL_DIR / f"clkbuf_{drive}.spice"


def sizes(drive: int) -> tuple:
    """(f1, wn1, wp1, f2, wn2, wp2, ln1, lp1) read from the schematic: fingers and per-finger
    widths of stage 1 (gate A) and stage 2 (gate n1), the stage-1 gate lengths (um)."""
    mos = read_mos(schematic_path(drive))
    stage = lambda g, rail: [m for m in mos if m.g == g and m.s == rail]
    n1, p1, n2, p2 = stage("A", "VSS"), stage("A", "VDD"), stage("n1", "VSS"), stage("n1", "VDD")
    for devs in (n1, p1, n2, p2):
        if not devs or len({(m.w, m.l) for m in devs}) != 1:
            raise ValueError(f"clkbuf_{drive}.spice: each stage's fingers must be alike")
    if len(n1) != len(p1) or len(n2) != len(p2):
        raise ValueError(f"clkbuf_{drive}.spice: as many NMOS as PMOS fingers in each stage")
    return (len(n1), n1[0].w, p1[0].w, len(n2), n2[0].w, p2[0].w, n1[0].l, p1[0].l)


def schematic_text(drive: int, s: tuple) -> str:
    """The schematic of a clkbuf_N of sizes `s` (what `jlc tune-clkbuf` writes)."""
    f1, wn1, wp1, f2, wn2, wp2, ln1, lp1 = s
    letters = lambda n: [chr(ord("a") + k) if n > 1 else "" for k in range(n)]
    lines = [f"* jlc_clkbuf_{drive} -- schematic (not derived from the layout; LVS holds the two together)",
             f"* X = A: stage 1 ({f1} finger{'s' if f1 > 1 else ''}) A -> n1, stage 2 ({f2} fingers) n1 -> X.",
             f"* Sizes chosen by simulation on the extracted netlist (jlc tune-clkbuf {drive}).",
             f".subckt jlc_clkbuf_{drive} A X VDD VSS"]
    for tag, n, d, g, wn, wp, ln, lp in (("1", f1, "n1", "A", wn1, wp1, ln1, lp1),
                                          ("2", f2, "X", "n1", wn2, wp2, 0.13, 0.13)):
        lines += [f"XMP{tag}{k} {d} {g} VDD VDD sg13_lv_pmos w={wp:g}u l={lp:g}u" for k in letters(n)]
        lines += [f"XMN{tag}{k} {d} {g} VSS VSS sg13_lv_nmos w={wn:g}u l={ln:g}u" for k in letters(n)]
    return "\n".join(lines + [".ends"]) + "\n"


def columns(f1, wn1, wp1, f2, wn2, wp2, ln1=None, lp1=None):
    cols = [C("VSS", "VDD")]
    for k in range(f1):
        cols += [G("A", wn=wn1, wp=wp1, ln=ln1, lp=lp1), C("n1") if k % 2 == 0 else C("VSS", "VDD")]
    cols += [V("n1"), C("VSS", "VDD")]
    for k in range(f2):
        cols += [G("n1", wn=wn2, wp=wp2), C("X") if k % 2 == 0 else C("VSS", "VDD")]
    cols.append(V("X"))
    return cols


def clkbuf(drive: int, s: tuple | None = None):
    f1, wn1, wp1, f2, wn2, wp2, ln1, lp1 = s or sizes(drive)
    return column_cell(f"clkbuf_{drive}", columns(f1, wn1, wp1, f2, wn2, wp2, ln1, lp1), max(wn1, wn2), WP,
                       [Pin("A", "input"), Pin("X", "output"), *POWER_PINS], {"X": "A"},
                       f"Clock buffer, drive {drive}: {f1}+{f2} fingers sized for equal rise and fall.",
                       kit_cell=f"sg13g2_buf_{drive}")


def build_2(): return clkbuf(2)
def build_4(): return clkbuf(4)
def build_8(): return clkbuf(8)
def build_16(): return clkbuf(16)
