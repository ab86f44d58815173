// jlc_sg13g2 -- functional models, generated from src/jlc/cells by jlc; do not edit.
// Path delays in the specify blocks are placeholders: timing comes from the Liberty views.
`timescale 1ns / 1ps

`celldefine
module jlc_inv_1 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Inverter, drive 1 (1 finger).
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_inv_2 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Inverter, drive 2 (2 fingers).
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_inv_4 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Inverter, drive 4 (4 fingers).
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_inv_8 (A, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Inverter, drive 8 (8 fingers).
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_clkbuf_2 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Clock buffer, drive 2: 2+2 fingers sized for equal rise and fall.
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_clkbuf_4 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Clock buffer, drive 4: 3+4 fingers sized for equal rise and fall.
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_clkbuf_8 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Clock buffer, drive 8: 5+8 fingers sized for equal rise and fall.
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_clkbuf_16 (A, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Clock buffer, drive 16: 12+16 fingers sized for equal rise and fall.
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = A;
  specify
    (A => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_nand2_1 (A, B, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 2-input NAND, drive 1; A (nearest Y) takes the critical input (which arc is fastest: datasheet).
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~(A&B);
  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_nand4_1 (A, B, C, D, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 4-input NAND, drive 1; A (nearest Y) takes the critical input (which arc is fastest: datasheet).
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~(A&B&C&D);
  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
    (C => Y) = (0.0, 0.0);
    (D => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_nor2_1 (A, B, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 2-input NOR, drive 1; A (nearest Y) takes the critical input (which arc is fastest: datasheet).
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~(A|B);
  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_a21oi_1 (A1, A2, B1, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 2-1 AND-OR-invert, drive 1; A1 (nearest Y in the NMOS stack) takes the critical input (which arc is fastest: datasheet).
  input A1;
  input A2;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 => Y) = (0.0, 0.0);
    (A2 => Y) = (0.0, 0.0);
    if (~A1 & ~A2) (B1 => Y) = (0.0, 0.0);
    if (~A1 & A2) (B1 => Y) = (0.0, 0.0);
    if (A1 & ~A2) (B1 => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_mux2i_1 (A0, A1, S, Y
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Inverting 2:1 mux, drive 1: transmission gates with the select inverter and an output inverter inside.
  input A0;
  input A1;
  input S;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign Y = ~((A0&~S)|(A1&S));
  specify
    if (~A1 & ~S) (A0 => Y) = (0.0, 0.0);
    if (A1 & ~S) (A0 => Y) = (0.0, 0.0);
    if (~A0 & S) (A1 => Y) = (0.0, 0.0);
    if (A0 & S) (A1 => Y) = (0.0, 0.0);
    if (~A0 & A1) (S => Y) = (0.0, 0.0);
    if (A0 & ~A1) (S => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_xor2tg_1 (A, B, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 2-input XOR, drive 1: the six-transistor transmission-gate XOR (B's inverter inside; X is passed from A when B = 0).
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = (A^B);
  specify
    if (~B) (A => X) = (0.0, 0.0);
    if (B) (A => X) = (0.0, 0.0);
    if (~A) (B => X) = (0.0, 0.0);
    if (A) (B => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_xor2tgb_1 (A, B, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 2-input XOR, drive 1, output-buffered: the transmission-gate XNOR core (B's inverter inside) and an output inverter, so X is always driven from the rails, never passed from an input.
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = (A^B);
  specify
    if (~B) (A => X) = (0.0, 0.0);
    if (B) (A => X) = (0.0, 0.0);
    if (~A) (B => X) = (0.0, 0.0);
    if (A) (B => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_xor2_1 (A, B, X
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // 2-input XOR, drive 1: complementary static CMOS, input inverters inside.
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign X = (A^B);
  specify
    if (~B) (A => X) = (0.0, 0.0);
    if (B) (A => X) = (0.0, 0.0);
    if (~A) (B => X) = (0.0, 0.0);
    if (A) (B => X) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine

`celldefine
module jlc_tiehi (HI
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Tie high: HI = VDD through a PMOS whose gate a diode-connected NMOS holds low.
  output HI;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module jlc_tielo (LO
`ifdef USE_POWER_PINS
  , VDD, VSS
`endif
);
  // Tie low: LO = VSS through an NMOS whose gate a diode-connected PMOS holds high.
  output LO;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module jlc_tap (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
  // Tap cell: ring taps to VDD and VSS, no devices.
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module jlc_fill_1 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
  // Filler: continues rails and rings, no taps, no devices.
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module jlc_fill_2 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
  // Filler: continues rails and rings, no taps, no devices.
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine

`celldefine
module jlc_fill_4 (
`ifdef USE_POWER_PINS
  VDD, VSS
`endif
);
  // Filler: continues rails and rings, no taps, no devices.
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif
endmodule
`endcelldefine
