* jlc_cml_bias -- schematic written as source: the one reference of every CML tail current.
* The reference current IREF flows into a diode-connected NMOS; its gate voltage reaches
* the tails (VBN) through an rppd resistor with an NMOS gate capacitor to VSS, so the
* tails' switching does not kick back into the reference.
.subckt jlc_cml_bias IREF VBN VSS
XMR IREF IREF VSS VSS sg13_lv_nmos w=2.5u l=0.25u ng=1
XRF IREF VBN VSS rppd w=0.5u l=6u
XMC VSS VBN VSS VSS sg13_lv_nmos w=4u l=2u
.ends
