* jlc_clkbuf_2 -- hand-written schematic (not derived from the layout)
* X = A: stage 1 (1 finger) A -> n1, stage 2 (2 fingers) n1 -> X.
* Widths and the stage-1 NMOS length (0.16 um) chosen by simulation for equal tpLH/tpHL
* (jlc tune-clkbuf 2).
.subckt jlc_clkbuf_2 A X VDD VSS
XMP1 n1 A VDD VDD sg13_lv_pmos w=1.34u l=0.13u
XMN1 n1 A VSS VSS sg13_lv_nmos w=0.68u l=0.16u
XMP2a X n1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMP2b X n1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XMN2a X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2b X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
.ends
