* jlc_inv_2 -- schematic written as source (not derived from the layout)
* Y = !A ; 2 fingers of Wn 0.74 / Wp 1.12 (the kit inv_1's devices)
.subckt jlc_inv_2 A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
