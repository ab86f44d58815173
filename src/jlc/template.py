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
TRACKS = 12                  # Metal1 tracks per row
CELL_H = TRACKS * TRACK_Y    # row height
SITE_NAME = "jlc_sg13g2_site"   # our SITE, defined in the cell LEF
M1_PITCH_X_OFFSET = SITE_W / 2   # Metal2 tracks (and pin x) at 0.24 + 0.48 k

# --- power rails (Metal1), centred on the cell's top and bottom edge -------------
# Abutting rows (R0 below MX) share the rail, so each cell owns half of it.
RAIL_W = 0.48                # wide for IR drop; >= 0.30 so neighbours keep M1.e 0.22 from it
VSS_Y = 0.0                  # rail centre line = bottom cell edge
VDD_Y = CELL_H               # rail centre line = top cell edge

# --- guard rings --------------------------------------------------------------
# The rail side of each ring is centred on the cell edge under the rail and carries
# one Cont per site (x = 0.24 + 0.48 k): Cnt.b 0.18 holds for any neighbour.
CONT = 0.16                  # Cnt.a: Cont size
CONT_ENC_ACT = 0.07          # Cnt.c: Activ enclosure of Cont
RING_RAIL_W = CONT + 2 * CONT_ENC_ACT   # rail side: one Cont row with Cnt.c enclosure
# The other sides carry no contacts.  A p+ side 0.25 wide gets pSD 0.31 wide from
# Magic's 0.03 pSD bloat of p+ tap Activ: pSD.a 0.31.
RING_W = 0.25                # other sides: pSD 0.25 + 2 x 0.03 = 0.31 (pSD.a); Act.a 0.15
PSD_TAP_BLOAT = 0.03         # Magic cifout: pSD = p+ tap Activ + 0.03
# Left/right ring sides are centred on the cell's left/right edge; abutting cells
# draw the same shape (shared side), in R0, MX and left-right flips alike.
RING_SIDE_X = 0.0            # left/right ring sides centred on the cell edge (shared)

# NMOS ring (p+ Activ + pSD, tied to VSS): rail side, then the inner side.
PRING_Y0 = VSS_Y - RING_RAIL_W / 2          # p+ ring rail side, centred on VSS
PRING_Y1 = VSS_Y + RING_RAIL_W / 2          # p+ ring rail side, top edge
PRING_MID_Y0 = 1.70          # p+ inner side: NMOS poly-contact pad top (1.63) + Gat.d 0.07
PRING_MID_Y1 = PRING_MID_Y0 + RING_W        # p+ inner side, top edge
# PMOS ring (n+ Activ in NWell, tied to VDD).
NRING_MID_Y0 = 2.43          # n+ inner side: NWELL_Y0 + NW.e 0.24
NRING_MID_Y1 = NRING_MID_Y0 + RING_W        # n+ inner side, top edge
NRING_Y0 = VDD_Y - RING_RAIL_W / 2          # n+ ring rail side, centred on VDD
NRING_Y1 = VDD_Y + RING_RAIL_W / 2          # n+ ring rail side, top edge

# Tap policy: fillers are tapless, so a row may hold at most this many filler sites
# between two tapped cells: every point of a ring then lies within LU.c/LU.d 6 um of a tap.
FILL_RUN_MAX = 12            # sites (5.76 um)

# --- wells ---------------------------------------------------------------------
NW_F = 0.24                  # NWell space to p+ substrate tie
NW_E = 0.24                  # NWell enclosure of n+ tie
NWELL_Y0 = PRING_MID_Y1 + NW_F              # NW.f from the p+ inner side
NWELL_Y1 = NRING_Y1 + NW_E                  # NW.e around the n+ rail side; merges with the MX row
NWELL_X_EXT = RING_W / 2 + NW_E             # beyond each cell edge: NW.e around the n+ sides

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
NMOS_Y0 = PRING_Y1 + PSD_TAP_BLOAT + PSD_J          # NMOS Activ bottom: pSD.j from the ring's pSD
PMOS_Y1 = NRING_Y0 - PSD_TAP_BLOAT - PSD_J          # PMOS Activ top: pSD.i inside, pSD.d1 to the n+ ring
# Poly contacts sit between the devices and the inner ring sides (Gat.d, Cnt.d);
# the devices end Cnt.e short of the contact cut.
NPC_Y0 = PRING_MID_Y0 - GAT_D - CNT_D - CONT        # NMOS poly Cont bottom: pad Gat.d from the ring
PPC_Y0 = NRING_MID_Y1 + GAT_D + CNT_D               # PMOS poly Cont bottom: pad Gat.d from the ring
NMOS_Y1_MAX = NPC_Y0 - CNT_E                        # NMOS Activ top at most: Cnt.e to the poly Cont
PMOS_Y0_MIN = PPC_Y0 + CONT + CNT_E                 # PMOS Activ bottom at least: Cnt.e
WN_MAX = NMOS_Y1_MAX - NMOS_Y0                      # widest NMOS finger
WP_MAX = PMOS_Y1 - PMOS_Y0_MIN                      # widest PMOS finger
# Horizontally, diffusion and gates keep the same distances from a ring side.
DIFF_X_MIN = RING_W / 2 + PSD_TAP_BLOAT + PSD_D     # device Activ from the cell edge: pSD.d
GATE_X_MIN = RING_W / 2 + PSD_TAP_BLOAT + PSD_J     # gate from the cell edge: pSD.j / pSD.i

# Ring-to-device spacing the template keeps (and checks): pSD bloat + pSD.d on the
# p+ side; the n+ side keeps the same distance so both rings look alike.
RING_DEV_SPACE = PSD_TAP_BLOAT + PSD_D              # ring Activ to device Activ, at least

# --- Metal1 --------------------------------------------------------------------
M1_W = 0.16                  # M1.a
M1_S = 0.18                  # M1.b
M1_ENDCAP = 0.05             # M1.c1
M1_EDGE = M1_S / 2           # signal Metal1 keeps 0.09 from the cell's left/right edge

# --- Metal2 jumpers (only where a cell's nets must cross between the rings) -----------
M2_W = 0.20                  # M2.a (Mn.a)
M2_S = 0.21                  # M2.b (Mn.b)
VIA1 = 0.20                  # painted Via1 area: one 0.19 cut (V1.a) with Magic's 0.005 border
V1_ENC = 0.01                # V1.c: Metal1 enclosure of Via1
V1_ENDCAP = 0.05             # V1.c1 / M2.c1: enclosure on two opposite sides
M2_LANE = 0.41               # Metal2 trunk pitch between the rings (M2_W + M2_S)
M2_EDGE = 0.105              # Metal2 keeps half of M2.b from the cell's left/right edge

# The poly-contact pads (cut + M1.c1 end caps) and the input pins between the
# rings keep M1.b from the device Cont columns, so those stop short of them.
NPC_M1_Y0 = NPC_Y0 - M1_ENDCAP                      # NMOS poly-contact Metal1 bottom (M1.c1)
PPC_M1_Y1 = PPC_Y0 + CONT + M1_ENDCAP               # PMOS poly-contact Metal1 top (M1.c1)
NDEV_CONT_Y1 = NPC_M1_Y0 - M1_S - M1_ENDCAP         # NMOS S/D Cont top: M1.b to the pad
PDEV_CONT_Y0 = PPC_M1_Y1 + M1_S + M1_ENDCAP         # PMOS S/D Cont bottom: M1.b to the pad


def snap(v: float) -> float:
    """Round to the manufacturing grid (avoids 0.30000000004 in Tcl and LEF)."""
    return round(round(v / GRID) * GRID, 4)


def site_x(k: int) -> float:
    """x of the k-th Metal2 track / site centre: where pins and rail contacts go."""
    return snap(M1_PITCH_X_OFFSET + k * SITE_W)


def as_dict() -> dict:
    """Every template number by name, for reports and the check deck."""
    return {k: v for k, v in globals().items() if k.isupper() and isinstance(v, (int, float, str))}
