# OpenSTA on the block netlist before layout: one Liberty corner, no wires.
# The config script that sources this one sets: liberty netlist top sdc
read_liberty $liberty
read_verilog $netlist
link_design $top
source $sdc
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
