* jlc_cml_mux2 -- schematic written as source: Z = S ? A1 : A0.
* A1/A1N and A0/A0N drive two upper pairs; S/SN drive the lower pair directly, at the
* same common mode: the lower pair runs in triode (its headroom is in reports/cml.md).
.subckt jlc_cml_mux2 A0 A0N A1 A1N S SN Z ZN VBN VDD VSS
XRL1 VDD Z VSS rppd w=0.5u l=4.84u
XRL2 VDD ZN VSS rppd w=0.5u l=4.84u
XMU1 ZN A1 X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU2 Z A1N X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU3 ZN A0 X2 VSS sg13_lv_nmos w=2u l=0.13u
XMU4 Z A0N X2 VSS sg13_lv_nmos w=2u l=0.13u
XML1 X1 S T VSS sg13_lv_nmos w=4u l=0.13u
XML2 X2 SN T VSS sg13_lv_nmos w=4u l=0.13u
XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6
.ends
