* jlc_mux2i_1 -- schematic written as source (not derived from the layout)
* Y = !(S ? A1 : A0): select inverter S -> Sn, transmission gates TG0 (A0 -> m, on when S = 0)
* and TG1 (A1 -> m, on when S = 1), output inverter m -> Y.
.subckt jlc_mux2i_1 A0 A1 S Y VDD VSS
XMNS Sn S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPS Sn S VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN0 A0 Sn m VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 A0 S m VDD sg13_lv_pmos w=1.12u l=0.13u
XMN1 m S A1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 m Sn A1 VDD sg13_lv_pmos w=1.12u l=0.13u
XMNY Y m VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMPY Y m VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
