// jlc_sg13g2_cml -- functional models of the CML blocks, generated from src/jlc/cml by jlc; do not edit.
// Path delays in the specify blocks are placeholders.
// Differential pairs: a signal X is the pair (X, XN).  A valid input has XN == ~X;
// an input pair with X == XN (or either bit X/Z) is not a logic level, and the
// outputs it drives are X.  VBN (the tail bias from jlc_cml_bias) and the supplies are
// analogue: the models do not look at them.
`timescale 1ns / 1ps

`celldefine
module jlc_cml_bias (IREF, VBN
`ifdef USE_POWER_PINS
  , VSS
`endif
);
  // Bias: the reference current IREF into a diode NMOS, rppd-filtered to VBN; VBN sets every tail.
  input IREF;
  output VBN;
`ifdef USE_POWER_PINS
  inout VSS;
`endif
  // analogue block: no logic function
endmodule
`endcelldefine

`celldefine
module jlc_cml_buf (A, AN, Z, ZN, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Differential buffer: one pair, rppd loads, NMOS tail.
  input A;
  input AN;
  output Z;
  output ZN;
  input VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Z = (A ^ AN) ? (A) : 1'bx;
  assign ZN = (A ^ AN) ? ~(A) : 1'bx;
  specify
    (A => Z) = (0.0, 0.0);
    (A => ZN) = (0.0, 0.0);
    (AN => Z) = (0.0, 0.0);
    (AN => ZN) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
