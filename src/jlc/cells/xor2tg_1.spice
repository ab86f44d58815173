* jlc_xor2tg_1 -- schematic written as source (not derived from the layout)
* X = A ^ B, the six-transistor transmission-gate XOR: inverter B -> Bn; M1 (PMOS, A, from B)
* and M2 (NMOS, A, from Bn) invert A when B = 1; the gate M3 (NMOS, Bn) / M4 (PMOS, B)
* passes A when B = 0.
.subckt jlc_xor2tg_1 A B X VDD VSS
XMNB Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPB Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XM1 X A B VDD sg13_lv_pmos w=1.12u l=0.13u
XM2 X A Bn VSS sg13_lv_nmos w=0.74u l=0.13u
XM3 X Bn A VSS sg13_lv_nmos w=0.74u l=0.13u
XM4 X B A VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
