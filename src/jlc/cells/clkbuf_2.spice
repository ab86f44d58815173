* jlc_clkbuf_2 -- schematic (not derived from the layout; LVS holds the two together)
* X = A: stage 1 (2 fingers) A -> n1, stage 2 (2 fingers) n1 -> X.
* Sizes chosen by simulation on the extracted netlist (jlc tune-clkbuf 2).
.subckt jlc_clkbuf_2 A X VDD VSS
XMP1a n1 A VDD VDD sg13_lv_pmos w=0.92u l=0.13u
XMP1b n1 A VDD VDD sg13_lv_pmos w=0.92u l=0.13u
XMN1a n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.15u
XMN1b n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.15u
XMP2a X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2b X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMN2a X n1 VSS VSS sg13_lv_nmos w=0.77u l=0.13u
XMN2b X n1 VSS VSS sg13_lv_nmos w=0.77u l=0.13u
.ends
