* jlc_tap -- hand-written schematic: rings tied to the rails, no devices
.subckt jlc_tap VDD VSS
.ends
