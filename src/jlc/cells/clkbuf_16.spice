* jlc_clkbuf_16 -- schematic (not derived from the layout; LVS holds the two together)
* X = A: stage 1 (12 fingers) A -> n1, stage 2 (16 fingers) n1 -> X.
* Sizes chosen by simulation on the extracted netlist (jlc tune-clkbuf 16).
.subckt jlc_clkbuf_16 A X VDD VSS
XMP1a n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1b n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1c n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1d n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1e n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1f n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1g n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1h n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1i n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1j n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1k n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMP1l n1 A VDD VDD sg13_lv_pmos w=1.3u l=0.13u
XMN1a n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1b n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1c n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1d n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1e n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1f n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1g n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1h n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1i n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1j n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1k n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMN1l n1 A VSS VSS sg13_lv_nmos w=0.71u l=0.15u
XMP2a X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2b X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2c X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2d X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2e X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2f X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2g X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2h X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2i X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2j X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2k X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2l X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2m X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2n X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2o X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMP2p X n1 VDD VDD sg13_lv_pmos w=1.44u l=0.13u
XMN2a X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2b X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2c X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2d X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2e X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2f X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2g X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2h X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2i X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2j X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2k X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2l X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2m X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2n X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2o X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XMN2p X n1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
.ends
