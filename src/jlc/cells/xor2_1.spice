* jlc_xor2_1 -- schematic written as source (not derived from the layout)
* X = !(A*B + An*Bn) = A ^ B, complementary static CMOS with its input inverters.
* NMOS: A (at VSS) 0.78 - B (at X) 0.70 in series, beside An (at VSS) 0.78 - Bn (at X) 0.70.
* PMOS: A || B from VDD (1.44 each) to p1, then An || Bn (1.32 each) to X.
.subckt jlc_xor2_1 A B X VDD VSS
XMNIA An A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPIA An A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNIB Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPIB Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNA n1 A VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMNB X B n1 VSS sg13_lv_nmos w=0.70u l=0.13u
XMNAN n2 An VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMNBN X Bn n2 VSS sg13_lv_nmos w=0.70u l=0.13u
XMPA p1 A VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMPB p1 B VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMPAN X An p1 VDD sg13_lv_pmos w=1.32u l=0.13u
XMPBN X Bn p1 VDD sg13_lv_pmos w=1.32u l=0.13u
.ends
