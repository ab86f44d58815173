* jlc_fill_1 -- hand-written schematic: rails only, no devices
.subckt jlc_fill_1 VDD VSS
.ends
