* jlc_a21oi_1 -- schematic written as source (not derived from the layout)
* Y = !((A1*A2)+B1).  NMOS: A1 (at Y) 0.70 in series with A2 (at VSS) 0.78, B1 0.74 alone.
* PMOS: A1 || A2 (at VDD) 1.44 each, in series with B1 (at Y) 1.32.
.subckt jlc_a21oi_1 A1 A2 B1 Y VDD VSS
XMNA1 Y A1 n0 VSS sg13_lv_nmos w=0.70u l=0.13u
XMNA2 n0 A2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMNB1 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPA1 n1 A1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMPA2 n1 A2 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMPB1 Y B1 n1 VDD sg13_lv_pmos w=1.32u l=0.13u
.ends
