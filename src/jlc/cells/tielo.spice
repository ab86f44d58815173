* jlc_tielo -- schematic written as source: diode-connected PMOS holds X high, NMOS drives LO
.subckt jlc_tielo LO VDD VSS
XMP X X VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN LO X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
