* jlc_cml_buf -- schematic written as source: one differential pair, rppd loads, NMOS tail.
* Z = A (differential: Z/ZN follow A/AN)
.subckt jlc_cml_buf A AN Z ZN VBN VDD VSS
XRL1 VDD Z VSS rppd w=0.5u l=4.84u
XRL2 VDD ZN VSS rppd w=0.5u l=4.84u
XMP1 ZN A T VSS sg13_lv_nmos w=4u l=0.13u
XMP2 Z AN T VSS sg13_lv_nmos w=4u l=0.13u
XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6
.ends
