// jlc_block: a small block that uses every row cell of jlc_sg13g2, written as source.
// Clock distribution: clkbuf_16 -> clkbuf_8 -> 2 x clkbuf_4 -> 4 x clkbuf_2; each leaf is gated by a
// nand2 (the clock sinks: u_gate*.A) and driven out by an inverter of a different size.
// Datapath: parity of d[7:0] through static (xor2_1) and transmission-gate (xor2tg_1, and
// xor2tgb_1 with its output inverter) XORs; xor2tg_1 passes X from its inputs (dont_use, its
// pin capacitance bounds the largest load it may pass), so it sits where ports drive it,
// xor2tgb_1 where a cell does,
// a mux2i choosing the full or half parity, a nand4/nor2/a21oi tail with tie cells on the
// constant inputs.  Taps and fillers are placed by the flow, not instantiated here.
module jlc_block (clk, en, d, s, gclk, par_n, all_n, any_n, aoi);
  input clk;
  input [3:0] en;
  input [7:0] d;
  input s;
  output [3:0] gclk;
  output par_n, all_n, any_n, aoi;

  wire ck_top, ck_root, ck_l1_0, ck_l1_1, ck_0, ck_1, ck_2, ck_3;
  wire gn_0, gn_1, gn_2, gn_3;
  wire x0, x1, x2, x3, p01, p23, par, hi, lo;

  // clock distribution
  jlc_clkbuf_16 u_ck_top (.A(clk), .X(ck_top));
  jlc_clkbuf_8 u_ck_root (.A(ck_top), .X(ck_root));
  jlc_clkbuf_4 u_ck_l1_0 (.A(ck_root), .X(ck_l1_0));
  jlc_clkbuf_4 u_ck_l1_1 (.A(ck_root), .X(ck_l1_1));
  jlc_clkbuf_2 u_ck_0 (.A(ck_l1_0), .X(ck_0));
  jlc_clkbuf_2 u_ck_1 (.A(ck_l1_0), .X(ck_1));
  jlc_clkbuf_2 u_ck_2 (.A(ck_l1_1), .X(ck_2));
  jlc_clkbuf_2 u_ck_3 (.A(ck_l1_1), .X(ck_3));

  // clock gates (the clock sinks) and output drivers
  jlc_nand2_1 u_gate_0 (.A(ck_0), .B(en[0]), .Y(gn_0));
  jlc_nand2_1 u_gate_1 (.A(ck_1), .B(en[1]), .Y(gn_1));
  jlc_nand2_1 u_gate_2 (.A(ck_2), .B(en[2]), .Y(gn_2));
  jlc_nand2_1 u_gate_3 (.A(ck_3), .B(en[3]), .Y(gn_3));
  jlc_inv_1 u_drv_0 (.A(gn_0), .Y(gclk[0]));
  jlc_inv_2 u_drv_1 (.A(gn_1), .Y(gclk[1]));
  jlc_inv_4 u_drv_2 (.A(gn_2), .Y(gclk[2]));
  jlc_inv_8 u_drv_3 (.A(gn_3), .Y(gclk[3]));

  // parity datapath
  jlc_xor2_1   u_x0 (.A(d[0]), .B(d[1]), .X(x0));
  jlc_xor2tg_1 u_x1 (.A(d[2]), .B(d[3]), .X(x1));
  jlc_xor2_1   u_x2 (.A(d[4]), .B(d[5]), .X(x2));
  jlc_xor2tg_1 u_x3 (.A(d[6]), .B(d[7]), .X(x3));
  jlc_xor2_1   u_p01 (.A(x0), .B(x1), .X(p01));
  jlc_xor2tgb_1 u_p23 (.A(x2), .B(x3), .X(p23));
  jlc_xor2_1   u_par (.A(p01), .B(p23), .X(par));
  jlc_mux2i_1  u_sel (.A0(par), .A1(p01), .S(s), .Y(par_n));

  // constant inputs from tie cells
  jlc_tiehi u_hi (.HI(hi));
  jlc_tielo u_lo (.LO(lo));
  jlc_nand4_1 u_all (.A(d[0]), .B(d[1]), .C(d[2]), .D(hi), .Y(all_n));
  jlc_nor2_1  u_any (.A(d[3]), .B(lo), .Y(any_n));
  jlc_a21oi_1 u_aoi (.A1(d[4]), .A2(d[5]), .B1(lo), .Y(aoi));
endmodule
