* jlc_nand2_1 -- schematic written as source (not derived from the layout)
* Y = !(A*B).  NMOS stack progressively sized: MN_B (at VSS) 0.78 > MN_A (at Y) 0.70.
.subckt jlc_nand2_1 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNA Y A n1 VSS sg13_lv_nmos w=0.70u l=0.13u
XMNB n1 B VSS VSS sg13_lv_nmos w=0.78u l=0.13u
.ends
