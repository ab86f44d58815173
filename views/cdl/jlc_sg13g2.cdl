* jlc_sg13g2 -- M-form CDL generated from src/jlc/cells/*.spice by jlc; do not edit
.SUBCKT jlc_inv_1 A Y VDD VSS
MMP Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMN Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_tap VDD VSS
.ENDS

.SUBCKT jlc_fill_1 VDD VSS
.ENDS
