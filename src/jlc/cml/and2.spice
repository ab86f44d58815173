* jlc_cml_and2 -- hand-written schematic: two-level series gating, Z = A & B.
* A/AN drive the upper pair; B/BN drive the lower pair directly, at the same common
* mode: the lower pair runs in triode (its headroom is stated in reports/cml.md).
.subckt jlc_cml_and2 A AN B BN Z ZN VBN VDD VSS
XRL1 VDD Z VSS rppd w=0.5u l=4.84u
XRL2 VDD ZN VSS rppd w=0.5u l=4.84u
XMU1 ZN A X VSS sg13_lv_nmos w=2u l=0.13u
XMU2 Z AN X VSS sg13_lv_nmos w=2u l=0.13u
XML1 X B T VSS sg13_lv_nmos w=4u l=0.13u
XML2 Z BN T VSS sg13_lv_nmos w=4u l=0.13u
XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6
.ends
