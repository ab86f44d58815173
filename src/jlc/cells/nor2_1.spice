* jlc_nor2_1 -- schematic written as source (not derived from the layout)
* Y = !(A+B).  PMOS stack progressive: MP_B (at VDD) 1.44 > MP_A (at Y) 1.32.
.subckt jlc_nor2_1 A B Y VDD VSS
XMPB n1 B VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMPA Y A n1 VDD sg13_lv_pmos w=1.32u l=0.13u
XMNA Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
