* jlc_xor2tgb_1 -- schematic written as source (not derived from the layout)
* X = A ^ B, the output-buffered transmission-gate XOR: inverter B -> Bn; an XNOR core on the
* internal node Xn = !(A ^ B): M1 (PMOS, A, from Bn) and M2 (NMOS, A, from B) invert A when
* B = 0; the gate M3 (NMOS, B) / M4 (PMOS, Bn) passes A when B = 1; output inverter Xn -> X,
* so X is driven from the rails in every input state.
.subckt jlc_xor2tgb_1 A B X VDD VSS
XMNB Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPB Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XM1 Xn A Bn VDD sg13_lv_pmos w=1.12u l=0.13u
XM2 Xn A B VSS sg13_lv_nmos w=0.74u l=0.13u
XM3 Xn B A VSS sg13_lv_nmos w=0.74u l=0.13u
XM4 Xn Bn A VDD sg13_lv_pmos w=1.12u l=0.13u
XMNX X Xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPX X Xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
