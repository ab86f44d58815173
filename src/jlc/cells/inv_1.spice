* jlc_inv_1 -- schematic written as source (not derived from the layout)
* Y = !A ; Wn/Wp as the kit's sg13g2_inv_1
.subckt jlc_inv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
