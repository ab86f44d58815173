* jlc_fill_4 -- schematic written as source: rails only, no devices
.subckt jlc_fill_4 VDD VSS
.ends
