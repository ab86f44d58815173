* jlc_tiehi -- schematic written as source: diode-connected NMOS holds X low, PMOS drives HI
.subckt jlc_tiehi HI VDD VSS
XMN X X VSS VSS sg13_lv_nmos w=0.36u l=0.13u
XMP HI X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
