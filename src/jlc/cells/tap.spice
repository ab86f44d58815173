* jlc_tap -- schematic written as source: rings tied to the rails, no devices
.subckt jlc_tap VDD VSS
.ends
