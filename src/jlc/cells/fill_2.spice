* jlc_fill_2 -- schematic written as source: rails only, no devices
.subckt jlc_fill_2 VDD VSS
.ends
