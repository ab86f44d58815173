* jlc_fill_2 -- hand-written schematic: rails only, no devices
.subckt jlc_fill_2 VDD VSS
.ends
