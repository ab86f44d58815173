"""The row template: every number of the jlc_sg13g2 row lives here.

Units are micrometres.  Each value names the kit rule (sg13g2_tech_default.json,
KLayout deck names) or the routing fact it answers; docs/template.md explains them
and the Magic template, the LEF writer and checks/template_check.py all read them
from this module only.
"""

# --- process grid and routing ---------------------------------------------------
GRID = 0.005                 # manufacturing grid (kit "grid")
SITE_W = 0.48                # Metal2 vertical pitch (kit tech LEF)
TRACK_Y = 0.42               # Metal1 horizontal pitch (kit tech LEF)
TRACKS = 12
CELL_H = TRACKS * TRACK_Y    # 5.04
SITE_NAME = "jlc_sg13g2_site"
M1_PITCH_X_OFFSET = SITE_W / 2   # Metal2 tracks (and pin x) at 0.24 + 0.48 k

# --- power rails (Metal1), centred on the cell's top and bottom edge -------------
# Abutting rows (R0 below MX) share the rail, so each cell owns half of it.
RAIL_W = 0.48
VSS_Y = 0.0
VDD_Y = CELL_H

# --- guard rings --------------------------------------------------------------
# The rail side of each ring is centred on the cell edge under the rail and carries
# one Cont per site (x = 0.24 + 0.48 k): Cnt.b 0.18 holds for any neighbour.
CONT = 0.16                  # Cnt.a
CONT_ENC_ACT = 0.07          # Cnt.c
RING_RAIL_W = CONT + 2 * CONT_ENC_ACT   # 0.30: rail side with contacts
# The other sides carry no contacts.  A p+ side 0.25 wide gets pSD 0.31 wide from
# Magic's 0.03 pSD bloat of p+ tap Activ: pSD.a 0.31.
RING_W = 0.25
PSD_TAP_BLOAT = 0.03         # Magic cifout: pSD = p+ tap Activ + 0.03
# Left/right ring sides are centred on the cell's left/right edge; abutting cells
# draw the same shape (shared side), in R0, MX and left-right flips alike.
RING_SIDE_X = 0.0

# NMOS ring (p+ Activ + pSD, tied to VSS): rail side, then the inner side.
PRING_Y0 = VSS_Y - RING_RAIL_W / 2          # -0.15
PRING_Y1 = VSS_Y + RING_RAIL_W / 2          #  0.15
PRING_MID_Y0 = 1.70
PRING_MID_Y1 = PRING_MID_Y0 + RING_W        #  1.95
# PMOS ring (n+ Activ in NWell, tied to VDD).
NRING_MID_Y0 = 2.43
NRING_MID_Y1 = NRING_MID_Y0 + RING_W        #  2.68
NRING_Y0 = VDD_Y - RING_RAIL_W / 2          #  4.89
NRING_Y1 = VDD_Y + RING_RAIL_W / 2          #  5.19

# --- wells ---------------------------------------------------------------------
NW_F = 0.24                  # NWell space to p+ substrate tie
NW_E = 0.24                  # NWell enclosure of n+ tie
NWELL_Y0 = PRING_MID_Y1 + NW_F              # 2.19; NRING_MID_Y0 = NWELL_Y0 + NW_E
NWELL_Y1 = NRING_Y1 + NW_E                  # 5.43 (merges with the MX row above)
NWELL_X_EXT = RING_W / 2 + NW_E             # 0.365 beyond each cell edge

# --- device windows -------------------------------------------------------------
PSD_J = 0.30                 # pSD space to NFET gate; also pSD.i enclosure of PFET gate
PSD_D = 0.18                 # pSD space to N+Activ in PWell
ACT_B = 0.21                 # Activ space
GAT_D = 0.07                 # GatPoly space to Activ
GAT_C = 0.18                 # GatPoly end cap over Activ
GAT_L = 0.13                 # channel length of sg13_lv_*
CNT_E = 0.14                 # poly Cont space to Activ
CNT_F = 0.11                 # Cont on Activ space to GatPoly
CNT_D = 0.07                 # GatPoly enclosure of Cont
GAT_B = 0.18                 # GatPoly space
ACT_C_EXT = 0.23             # Act.c: Activ extension beyond a gate at a stack end
CNT_PITCH = 0.34             # Cont pitch Magic fills a contact area with
# NMOS Activ starts where pSD of the rail side (0.18) allows a gate (pSD.j) and
# n+ Activ (pSD.d); the PMOS window mirrors it under the n+ ring (pSD.i, Act.b).
NMOS_Y0 = PRING_Y1 + PSD_TAP_BLOAT + PSD_J          # 0.48
PMOS_Y1 = NRING_Y0 - PSD_TAP_BLOAT - PSD_J          # 4.56
# Poly contacts sit between the devices and the inner ring sides (Gat.d, Cnt.d);
# the devices end Cnt.e short of the contact cut.
NPC_Y0 = PRING_MID_Y0 - GAT_D - CNT_D - CONT        # 1.40 (cut bottom)
PPC_Y0 = NRING_MID_Y1 + GAT_D + CNT_D               # 2.82 (cut bottom)
NMOS_Y1_MAX = NPC_Y0 - CNT_E                        # 1.26
PMOS_Y0_MIN = PPC_Y0 + CONT + CNT_E                 # 3.12
WN_MAX = NMOS_Y1_MAX - NMOS_Y0                      # 0.78 per finger
WP_MAX = PMOS_Y1 - PMOS_Y0_MIN                      # 1.44 per finger
# Horizontally, diffusion and gates keep the same distances from a ring side.
DIFF_X_MIN = RING_W / 2 + PSD_TAP_BLOAT + PSD_D     # 0.335 from the cell edge
GATE_X_MIN = RING_W / 2 + PSD_TAP_BLOAT + PSD_J     # 0.455 from the cell edge

# Ring-to-device spacing the template keeps (and checks): pSD bloat + pSD.d on the
# p+ side; the n+ side keeps the same distance so both rings look alike.
RING_DEV_SPACE = PSD_TAP_BLOAT + PSD_D              # 0.21 from ring Activ to device Activ

# --- Metal1 --------------------------------------------------------------------
M1_W = 0.16                  # M1.a
M1_S = 0.18                  # M1.b
M1_ENDCAP = 0.05             # M1.c1
M1_EDGE = M1_S / 2           # signal Metal1 keeps 0.09 from the cell's left/right edge

# The poly-contact pads (cut + M1.c1 end caps) and the input pins between the
# rings keep M1.b from the device Cont columns, so those stop short of them.
NPC_M1_Y0 = NPC_Y0 - M1_ENDCAP                      # 1.35
PPC_M1_Y1 = PPC_Y0 + CONT + M1_ENDCAP               # 3.03
NDEV_CONT_Y1 = NPC_M1_Y0 - M1_S - M1_ENDCAP         # 1.12
PDEV_CONT_Y0 = PPC_M1_Y1 + M1_S + M1_ENDCAP         # 3.26


def snap(v: float) -> float:
    """Round to the manufacturing grid (avoids 0.30000000004 in Tcl and LEF)."""
    return round(round(v / GRID) * GRID, 4)


def site_x(k: int) -> float:
    """x of the k-th Metal2 track / site centre: where pins and rail contacts go."""
    return snap(M1_PITCH_X_OFFSET + k * SITE_W)


def as_dict() -> dict:
    """Every template number by name, for reports and the check deck."""
    return {k: v for k, v in globals().items() if k.isupper() and isinstance(v, (int, float, str))}
