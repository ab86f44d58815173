* jlc_fill_1 -- schematic written as source: rails only, no devices
.subckt jlc_fill_1 VDD VSS
.ends
