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

`celldefine
module jlc_cml_and2 (A, AN, B, BN, Z, ZN, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // AND2 by two-level series gating (B on the lower level): a MUX2 with its second input tied to 0, so both outputs carry the same devices.
  input A;
  input AN;
  input B;
  input BN;
  output Z;
  output ZN;
  input VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Z = (A ^ AN) & (B ^ BN) ? (A & B) : 1'bx;
  assign ZN = (A ^ AN) & (B ^ BN) ? ~(A & B) : 1'bx;
  specify
    (A => Z) = (0.0, 0.0);
    (A => ZN) = (0.0, 0.0);
    (B => Z) = (0.0, 0.0);
    (B => ZN) = (0.0, 0.0);
    (AN => Z) = (0.0, 0.0);
    (AN => ZN) = (0.0, 0.0);
    (BN => Z) = (0.0, 0.0);
    (BN => ZN) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_cml_xor2 (A, AN, B, BN, Z, ZN, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // XOR2 Gilbert cell (B on the lower level).
  input A;
  input AN;
  input B;
  input BN;
  output Z;
  output ZN;
  input VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Z = (A ^ AN) & (B ^ BN) ? (A ^ B) : 1'bx;
  assign ZN = (A ^ AN) & (B ^ BN) ? ~(A ^ B) : 1'bx;
  specify
    (A => Z) = (0.0, 0.0);
    (A => ZN) = (0.0, 0.0);
    (B => Z) = (0.0, 0.0);
    (B => ZN) = (0.0, 0.0);
    (AN => Z) = (0.0, 0.0);
    (AN => ZN) = (0.0, 0.0);
    (BN => Z) = (0.0, 0.0);
    (BN => ZN) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_cml_mux2 (A0, A0N, A1, A1N, S, SN, Z, ZN, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // MUX2: S (lower level) steers the tail to the A1 or A0 pair.
  input A0;
  input A0N;
  input A1;
  input A1N;
  input S;
  input SN;
  output Z;
  output ZN;
  input VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Z = (A0 ^ A0N) & (A1 ^ A1N) & (S ^ SN) ? (S ? A1 : A0) : 1'bx;
  assign ZN = (A0 ^ A0N) & (A1 ^ A1N) & (S ^ SN) ? ~(S ? A1 : A0) : 1'bx;
  specify
    (A0 => Z) = (0.0, 0.0);
    (A0 => ZN) = (0.0, 0.0);
    (A1 => Z) = (0.0, 0.0);
    (A1 => ZN) = (0.0, 0.0);
    (S => Z) = (0.0, 0.0);
    (S => ZN) = (0.0, 0.0);
    (A0N => Z) = (0.0, 0.0);
    (A0N => ZN) = (0.0, 0.0);
    (A1N => Z) = (0.0, 0.0);
    (A1N => ZN) = (0.0, 0.0);
    (SN => Z) = (0.0, 0.0);
    (SN => ZN) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_cml_latch (D, DN, CK, CKN, Q, QN, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // D latch, transparent while CK is high.
  input D;
  input DN;
  input CK;
  input CKN;
  output Q;
  output QN;
  input VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  wire ck_level = ((CK ^ CKN) === 1'b1) ? CK : 1'bx;
  wire d_level = ((D ^ DN) === 1'b1) ? (D) : 1'bx;
  reg q;
  always @(ck_level or d_level)
    if (ck_level === 1'bx) q <= (q === d_level) ? q : 1'bx;
    else if (ck_level) q <= d_level;
  assign Q = q;
  assign QN = ~q;
  specify
    (D => Q) = (0.0, 0.0);
    (D => QN) = (0.0, 0.0);
    (DN => Q) = (0.0, 0.0);
    (DN => QN) = (0.0, 0.0);
    (posedge CK => (Q +: D)) = (0.0, 0.0);
    (posedge CK => (QN +: D)) = (0.0, 0.0);
    (negedge CKN => (Q +: D)) = (0.0, 0.0);
    (negedge CKN => (QN +: D)) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_cml_dff (D, DN, CK, CKN, Q, QN, VBN
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Master-slave D flip-flop, rising edge of CK (two cml_latch).
  input D;
  input DN;
  input CK;
  input CKN;
  output Q;
  output QN;
  input VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  wire ck_level = ((CK ^ CKN) === 1'b1) ? CK : 1'bx;
  reg q;
  always @(posedge ck_level)
    q <= (ck_level === 1'b1 && ((D ^ DN) === 1'b1)) ? (D) : 1'bx;
  assign Q = q;
  assign QN = ~q;
  specify
    (posedge CK => (Q +: D)) = (0.0, 0.0);
    (posedge CK => (QN +: D)) = (0.0, 0.0);
    (negedge CKN => (Q +: D)) = (0.0, 0.0);
    (negedge CKN => (QN +: D)) = (0.0, 0.0);
    $setup(D, posedge CK, 0.0);
    $setup(DN, posedge CK, 0.0);
    $hold(posedge CK, D, 0.0);
    $hold(posedge CK, DN, 0.0);
  endspecify
endmodule
`endcelldefine
