* jlc_cml_and2 -- schematic written as source: two-level series gating, Z = A & B.
* A/AN drive the upper pair; B/BN drive the lower pair directly, at the same common
* mode: the lower pair runs in triode (its headroom is stated in reports/cml.md).
* A mux2 with its second input tied to 0 (XMU3's gate at VDD, the high level of every CML
* signal; XMU4's at VSS): while B is low the tail flows through XMU3 into Z, through as
* many devices as the A path, and both outputs carry two upper drains.  The usual and2
* (ML2 straight into Z) put 2.6 x the diffusion on Z and its B -> Z delays differed by
* 21 ps (rise 57.4, fall 35.8 ps extracted).
.subckt jlc_cml_and2 A AN B BN Z ZN VBN VDD VSS
XRL1 VDD Z VSS rppd w=0.5u l=4.84u
XRL2 VDD ZN VSS rppd w=0.5u l=4.84u
XMU1 ZN A X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU2 Z AN X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU3 Z VDD X2 VSS sg13_lv_nmos w=2u l=0.13u
XMU4 ZN VSS X2 VSS sg13_lv_nmos w=2u l=0.13u
XML1 X1 B T VSS sg13_lv_nmos w=4u l=0.13u
XML2 X2 BN T VSS sg13_lv_nmos w=4u l=0.13u
XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6
.ends
