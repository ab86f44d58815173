* jlc_nand4_1 -- schematic written as source (not derived from the layout)
* Y = !(A*B*C*D).  NMOS stack progressive: D (at VSS) 0.78 > C 0.74 > B 0.70 > A (at Y) 0.66.
.subckt jlc_nand4_1 A B C D Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPD Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w=0.66u l=0.13u
XMNB n1 B n2 VSS sg13_lv_nmos w=0.70u l=0.13u
XMNC n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u
XMND n3 D VSS VSS sg13_lv_nmos w=0.78u l=0.13u
.ends
