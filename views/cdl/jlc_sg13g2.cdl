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

.SUBCKT jlc_clkbuf_2 A X VDD VSS
MMP1a n1 A VDD VDD sg13_lv_pmos W=0.92u L=0.13u
MMP1b n1 A VDD VDD sg13_lv_pmos W=0.92u L=0.13u
MMN1a n1 A VSS VSS sg13_lv_nmos W=0.5u L=0.15u
MMN1b n1 A VSS VSS sg13_lv_nmos W=0.5u L=0.15u
MMP2a X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2b X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMN2a X n1 VSS VSS sg13_lv_nmos W=0.77u L=0.13u
MMN2b X n1 VSS VSS sg13_lv_nmos W=0.77u L=0.13u
.ENDS

.SUBCKT jlc_clkbuf_4 A X VDD VSS
MMP1a n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1b n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1c n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMN1a n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1b n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1c n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMP2a X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2b X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2c X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2d X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMN2a X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2b X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2c X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2d X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
.ENDS

.SUBCKT jlc_clkbuf_8 A X VDD VSS
MMP1a n1 A VDD VDD sg13_lv_pmos W=1.37u L=0.13u
MMP1b n1 A VDD VDD sg13_lv_pmos W=1.37u L=0.13u
MMP1c n1 A VDD VDD sg13_lv_pmos W=1.37u L=0.13u
MMP1d n1 A VDD VDD sg13_lv_pmos W=1.37u L=0.13u
MMP1e n1 A VDD VDD sg13_lv_pmos W=1.37u L=0.13u
MMN1a n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.15u
MMN1b n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.15u
MMN1c n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.15u
MMN1d n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.15u
MMN1e n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.15u
MMP2a X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2b X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2c X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2d X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2e X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2f X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2g X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2h X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMN2a X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2b X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2c X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2d X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2e X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2f X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2g X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2h X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
.ENDS

.SUBCKT jlc_clkbuf_16 A X VDD VSS
MMP1a n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1b n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1c n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1d n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1e n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1f n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1g n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1h n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1i n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1j n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1k n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMP1l n1 A VDD VDD sg13_lv_pmos W=1.3u L=0.13u
MMN1a n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1b n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1c n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1d n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1e n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1f n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1g n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1h n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1i n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1j n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1k n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMN1l n1 A VSS VSS sg13_lv_nmos W=0.71u L=0.15u
MMP2a X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2b X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2c X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2d X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2e X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2f X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2g X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2h X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2i X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2j X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2k X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2l X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2m X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2n X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2o X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMP2p X n1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMN2a X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2b X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2c X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2d X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2e X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2f X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2g X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2h X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2i X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2j X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2k X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2l X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2m X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2n X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2o X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMN2p X n1 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
.ENDS

.SUBCKT jlc_nand2_1 A B Y VDD VSS
MMPA Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMPB Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMNA Y A n1 VSS sg13_lv_nmos W=0.70u L=0.13u
MMNB n1 B VSS VSS sg13_lv_nmos W=0.78u L=0.13u
.ENDS

.SUBCKT jlc_nand4_1 A B C D Y VDD VSS
MMPA Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMPB Y B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMPC Y C VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMPD Y D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMNA Y A n1 VSS sg13_lv_nmos W=0.66u L=0.13u
MMNB n1 B n2 VSS sg13_lv_nmos W=0.70u L=0.13u
MMNC n2 C n3 VSS sg13_lv_nmos W=0.74u L=0.13u
MMND n3 D VSS VSS sg13_lv_nmos W=0.78u L=0.13u
.ENDS

.SUBCKT jlc_nor2_1 A B Y VDD VSS
MMPB n1 B VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMPA Y A n1 VDD sg13_lv_pmos W=1.32u L=0.13u
MMNA Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMNB Y B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_a21oi_1 A1 A2 B1 Y VDD VSS
MMNA1 Y A1 n0 VSS sg13_lv_nmos W=0.70u L=0.13u
MMNA2 n0 A2 VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMNB1 Y B1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPA1 n1 A1 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMPA2 n1 A2 VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMPB1 Y B1 n1 VDD sg13_lv_pmos W=1.32u L=0.13u
.ENDS

.SUBCKT jlc_mux2i_1 A0 A1 S Y VDD VSS
MMNS Sn S VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPS Sn S VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMN0 A0 Sn m VSS sg13_lv_nmos W=0.74u L=0.13u
MMP0 A0 S m VDD sg13_lv_pmos W=1.12u L=0.13u
MMN1 m S A1 VSS sg13_lv_nmos W=0.74u L=0.13u
MMP1 m Sn A1 VDD sg13_lv_pmos W=1.12u L=0.13u
MMNY Y m VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPY Y m VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

.SUBCKT jlc_xor2tg_1 A B X VDD VSS
MMNB Bn B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPB Bn B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MM1 X A B VDD sg13_lv_pmos W=1.12u L=0.13u
MM2 X A Bn VSS sg13_lv_nmos W=0.74u L=0.13u
MM3 X Bn A VSS sg13_lv_nmos W=0.74u L=0.13u
MM4 X B A VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

.SUBCKT jlc_xor2tgb_1 A B X VDD VSS
MMNB Bn B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPB Bn B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MM1 Xn A Bn VDD sg13_lv_pmos W=1.12u L=0.13u
MM2 Xn A B VSS sg13_lv_nmos W=0.74u L=0.13u
MM3 Xn B A VSS sg13_lv_nmos W=0.74u L=0.13u
MM4 Xn Bn A VDD sg13_lv_pmos W=1.12u L=0.13u
MMNX X Xn VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPX X Xn VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

.SUBCKT jlc_xor2_1 A B X VDD VSS
MMNIA An A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPIA An A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMNIB Bn B VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MMPIB Bn B VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MMNA n1 A VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMNB X B n1 VSS sg13_lv_nmos W=0.70u L=0.13u
MMNAN n2 An VSS VSS sg13_lv_nmos W=0.78u L=0.13u
MMNBN X Bn n2 VSS sg13_lv_nmos W=0.70u L=0.13u
MMPA p1 A VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMPB p1 B VDD VDD sg13_lv_pmos W=1.44u L=0.13u
MMPAN X An p1 VDD sg13_lv_pmos W=1.32u L=0.13u
MMPBN X Bn p1 VDD sg13_lv_pmos W=1.32u L=0.13u
.ENDS

.SUBCKT jlc_tiehi HI VDD VSS
MMN X X VSS VSS sg13_lv_nmos W=0.36u L=0.13u
MMP HI X VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS

.SUBCKT jlc_tielo LO VDD VSS
MMP X X VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MMN LO X VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS

.SUBCKT jlc_tap VDD VSS
.ENDS

.SUBCKT jlc_fill_1 VDD VSS
.ENDS

.SUBCKT jlc_fill_2 VDD VSS
.ENDS

.SUBCKT jlc_fill_4 VDD VSS
.ENDS
