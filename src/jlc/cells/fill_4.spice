* jlc_fill_4 -- hand-written schematic: rails only, no devices
.subckt jlc_fill_4 VDD VSS
.ends
