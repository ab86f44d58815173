* jlc_cml_dff -- schematic written as source: master-slave flip-flop, Q takes D at the rising
* edge of CK.  The master is transparent while CK is low (its clock pins swapped),
* the slave while CK is high.
.subckt jlc_cml_dff D DN CK CKN Q QN VBN VDD VSS
XMASTER D DN CKN CK M MN VBN VDD VSS jlc_cml_latch
XSLAVE M MN CK CKN Q QN VBN VDD VSS jlc_cml_latch
.ends
