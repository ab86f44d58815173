* jlc_cml_xor2 -- schematic written as source: Gilbert-cell XOR, Z = A ^ B.
* A/AN drive two upper pairs with crossed drains; BN steers the tail to the X1 pair (Z = A
* when B = 0), B to the crossed X2 pair (Z = AN when B = 1); the lower pair is driven directly.
.subckt jlc_cml_xor2 A AN B BN Z ZN VBN VDD VSS
XRL1 VDD Z VSS rppd w=0.5u l=4.84u
XRL2 VDD ZN VSS rppd w=0.5u l=4.84u
XMU1 ZN A X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU2 Z AN X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU3 Z A X2 VSS sg13_lv_nmos w=2u l=0.13u
XMU4 ZN AN X2 VSS sg13_lv_nmos w=2u l=0.13u
XML1 X1 BN T VSS sg13_lv_nmos w=4u l=0.13u
XML2 X2 B T VSS sg13_lv_nmos w=4u l=0.13u
XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6
.ends
