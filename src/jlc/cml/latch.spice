* jlc_cml_latch -- schematic written as source: transparent while CK is high (Q = D), holds
* while CK is low.  D/DN drive the track pair (XMU), Q/QN the cross-coupled hold pair
* (XMH, wider than the track pair: its loop gain must exceed one at the slow corner);
* CK/CKN drive the lower (clock) pair directly.
.subckt jlc_cml_latch D DN CK CKN Q QN VBN VDD VSS
XRL1 VDD Q VSS rppd w=0.5u l=4.84u
XRL2 VDD QN VSS rppd w=0.5u l=4.84u
XMU1 QN D X1 VSS sg13_lv_nmos w=2u l=0.13u
XMU2 Q DN X1 VSS sg13_lv_nmos w=2u l=0.13u
XMH3 QN Q X2 VSS sg13_lv_nmos w=3u l=0.13u
XMH4 Q QN X2 VSS sg13_lv_nmos w=3u l=0.13u
XML1 X1 CK T VSS sg13_lv_nmos w=4u l=0.13u
XML2 X2 CKN T VSS sg13_lv_nmos w=4u l=0.13u
XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6
.ends
