"""The CML block template: every number of the block layout lives here.

Units are micrometres.  Where a row-template rule applies it is read from
jlc.template; the rest answers the kit rule named beside it (sg13g2 rule JSON,
Magic tech file for rppd).
"""
from ... import template as T

# --- guard ring (p+ Activ + pSD, tied to VSS) ---------------------------------------
RING_C = T.RING_RAIL_W        # contacted sides (bottom, left, right): one Cont row, Cnt.c
RING_BARE = T.RING_W          # the top side, crossed by the outputs on Metal1: no contacts
TAP_PITCH = 2 * T.SITE_W      # ring Cont pitch along a contacted side (Cnt.b holds easily)
RING_CLEAR = 0.40             # ring Activ to poly / poly-pad Metal1: > Gat.d, M1.b, pSD.j

# --- MOS rows -------------------------------------------------------------------------
FINGER_W_MAX = 2.5            # widest finger: a wider device is split into fingers
DIFF_END = T.CONT_ENC_ACT     # Activ beyond an end Cont column (Cnt.c); Act.c holds with CNT_F
COMB_GAP = T.GAT_C + T.GAT_B  # a gate comb clears the other net's gate ends by Gat.b
COMB_H = T.CONT + 2 * T.CNT_D  # comb height: one poly Cont with Cnt.d
PAD_X = 0.60                  # comb's poly-Cont centre beyond the diffusion end: M1.b to the
                              # end column with a 0.30 wide Via1 landing
PAD_M1 = (0.30, 0.31)         # pad landing (x, y): Via1 V1.c plus M1.d 0.09 um2
ROW_GAP = 0.60                # Activ to Activ between two devices in one row (> Act.b)

# --- Metal ----------------------------------------------------------------------------
STRIP_W = T.CONT              # Metal1 over a Cont column (M1.a)
LANE = T.M2_LANE              # Metal2 trunk pitch (M2.a + M2.b)
VIA_STEP = T.VIA1 + 0.22      # closest Via1 pair on one trunk: V1.b 0.22 (their Metal1
                              # landings, 0.22 wide, then keep M1.b 0.18 too)
OUT_LANE = 2 * LANE           # the two output trunks (true and complement): a lane apart, their
                              # coupling (Miller: twice over) slowed the extracted divider
TRUNK_LIFT = 0.35             # first trunk centre above the comb it clears

# --- rppd loads (Magic type pres; Rppd.a, Rppd.c, Sal.c/Sal.d, EXTB.c) ---------------
RES_W = 0.50                  # Rppd.a: the width both schematics use
RES_CONT_GAP = 0.20           # Rppd.c: SalBlock (= pres end) to Cont, min and max
RES_HEAD = RES_CONT_GAP + T.CONT + T.CNT_D   # poly head beyond the pres body
RES_GAP = 0.60                # between the two loads: > 0.40 unrelated poly (Sal.c + Sal.d)
RES_RING = 0.80               # resistor poly to ring Activ: EXTBlock 0.18 + EXTB.c 0.31 + pSD 0.03
RES_LAND = (0.40, T.CONT + 2 * T.M1_ENDCAP)  # Metal1 on a head Cont: M1.d 0.09 um2
EDGE = 0.30                   # resistor poly to the block edge (its pSD/EXTBlock bloat 0.18)

# --- stacked blocks (and2, xor2, mux2, latch, dff) ------------------------------------
UPPER_GAP = ROW_GAP           # Activ to Activ between the two upper pairs (Act.b; combs Gat.b)
RISER_X = 0.45                # pad centre to a Metal1 riser passing it: pad landing half 0.15
                              # + M1.b 0.18 + strip half 0.08 = 0.41, rounded up
MID_LANE = 0.48               # the two lanes between the lower and upper rows: a strip ending on
                              # each from opposite sides, Via1 landings (0.29 tall) M1.b apart
RES_TAP_CLEAR = (T.VIA1 / 2 + T.V1_ENC) + T.M1_S + STRIP_W / 2   # a load's Metal1 (from its
                              # trunk's Via1 up) to a strip of the other output net: M1.b
# dff: a channel between the two latch copies' rings carries the clock and VBN
CH_CLEAR = 0.45               # ring outer edge to a channel Metal1 riser centre (M1.b 0.18 +
                              # the Via1 landing half 0.11, rounded up)
CH_PITCH = 0.55               # channel risers' pitch: two Via1 landings (0.22) + M1.b 0.18 + margin
