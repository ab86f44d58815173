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
