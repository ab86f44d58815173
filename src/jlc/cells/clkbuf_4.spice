* jlc_clkbuf_4 -- schematic (not derived from the layout; LVS holds the two together)
* X = A: stage 1 (3 fingers) A -> n1, stage 2 (4 fingers) n1 -> X.
* Sizes chosen by simulation on the extracted netlist (jlc tune-clkbuf 4).
.subckt jlc_clkbuf_4 A X VDD VSS
XMP1a n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1b n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1c n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMN1a n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1b n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1c n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMP2a X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2b X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2c X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2d X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMN2a X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2b X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2c X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2d X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
.ends
