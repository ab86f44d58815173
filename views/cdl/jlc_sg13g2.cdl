* jlc_sg13g2 -- M-form CDL generated from src/jlc/cells/*.spice by jlc; do not edit
.SUBCKT jlc_inv_1 A Y VDD VSS
MMP Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMN Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_inv_2 A Y VDD VSS
MMP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_inv_4 A Y VDD VSS
MMP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP2 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP3 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN2 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN3 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_inv_8 A Y VDD VSS
MMP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP1 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP2 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP3 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP4 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP5 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP6 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMP7 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN1 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN2 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN3 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN4 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN5 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN6 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMN7 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_tap VDD VSS
.ENDS

.SUBCKT jlc_fill_1 VDD VSS
.ENDS
