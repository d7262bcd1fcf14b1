// good.v -- a sequencer with the ports and timeline of rtl/ledcds_seq.sv, drawn by hand from
// sg13g2_stdcell cells as a shift register, for tests/seq_gate.test (known answer: no failure).
//
// Every flop is cleared by clr_n = rst_n & en. After the clear's release, s[k] rises on the k-th
// clock edge (s[1]'s D is tied high) and stays high; bias_en is s[3]. unclamp_q loads
// s[2 + hold_eff], one edge ahead, so the clamp opens on edge 3 + hold_eff; ready_q loads
// s[4 + hold_eff] and rises on edge 5 + hold_eff. hold_eff is 7 where hold[3] = 0 (hold <= 7),
// 9 where sel9 = hold[3] & (hold[2] | hold[1] | hold[0]) (hold >= 9), 8 otherwise; as the chain
// only rises, unclamp_q's D is s9 & ~hold[3] | s10 & ~sel9 | s11 (ready_q's two flops further).
// Every output comes straight from a flop (clamp through one inverter), as in the RTL.
module ledcds_seq (bias_en, clamp, clk, en, ready, rst_n, hold);
  output bias_en;
  output clamp;
  input clk;
  input en;
  output ready;
  input rst_n;
  input [3:0] hold;

  wire one, clr_n, nh3, h210, nsel9;
  wire s1, s2, s4, s5, s6, s7, s8, s9, s10, s11, s12, s13;
  wire un_dn, un_d, rd_dn, rd_d, unclamp_q;

  sg13g2_tiehi u_tie (.L_HI(one));
  sg13g2_and2_1 u_clr (.A(rst_n), .B(en), .X(clr_n));  // the one clear of every flop

  // the edge chain
  sg13g2_dfrbpq_1 u_s1 (.CLK(clk), .D(one), .RESET_B(clr_n), .Q(s1));
  sg13g2_dfrbpq_1 u_s2 (.CLK(clk), .D(s1), .RESET_B(clr_n), .Q(s2));
  sg13g2_dfrbpq_1 u_s3 (.CLK(clk), .D(s2), .RESET_B(clr_n), .Q(bias_en));
  sg13g2_dfrbpq_1 u_s4 (.CLK(clk), .D(bias_en), .RESET_B(clr_n), .Q(s4));
  sg13g2_dfrbpq_1 u_s5 (.CLK(clk), .D(s4), .RESET_B(clr_n), .Q(s5));
  sg13g2_dfrbpq_1 u_s6 (.CLK(clk), .D(s5), .RESET_B(clr_n), .Q(s6));
  sg13g2_dfrbpq_1 u_s7 (.CLK(clk), .D(s6), .RESET_B(clr_n), .Q(s7));
  sg13g2_dfrbpq_1 u_s8 (.CLK(clk), .D(s7), .RESET_B(clr_n), .Q(s8));
  sg13g2_dfrbpq_1 u_s9 (.CLK(clk), .D(s8), .RESET_B(clr_n), .Q(s9));
  sg13g2_dfrbpq_1 u_s10 (.CLK(clk), .D(s9), .RESET_B(clr_n), .Q(s10));
  sg13g2_dfrbpq_1 u_s11 (.CLK(clk), .D(s10), .RESET_B(clr_n), .Q(s11));
  sg13g2_dfrbpq_1 u_s12 (.CLK(clk), .D(s11), .RESET_B(clr_n), .Q(s12));
  sg13g2_dfrbpq_1 u_s13 (.CLK(clk), .D(s12), .RESET_B(clr_n), .Q(s13));

  // hold saturated: nh3 = ~hold[3] (hold_eff 7), nsel9 = ~(hold >= 9)
  sg13g2_inv_1 u_nh3 (.A(hold[3]), .Y(nh3));
  sg13g2_or3_1 u_h210 (.A(hold[0]), .B(hold[1]), .C(hold[2]), .X(h210));
  sg13g2_nand2_1 u_nsel9 (.A(hold[3]), .B(h210), .Y(nsel9));

  // unclamp_q <= s9 & nh3 | s10 & nsel9 | s11
  sg13g2_a221oi_1 u_und (.A1(s10), .A2(nsel9), .B1(s9), .B2(nh3), .C1(s11), .Y(un_dn));
  sg13g2_inv_1 u_undi (.A(un_dn), .Y(un_d));
  sg13g2_dfrbpq_1 u_un (.CLK(clk), .D(un_d), .RESET_B(clr_n), .Q(unclamp_q));
  sg13g2_inv_1 u_clamp (.A(unclamp_q), .Y(clamp));

  // ready_q <= s11 & nh3 | s12 & nsel9 | s13
  sg13g2_a221oi_1 u_rdd (.A1(s12), .A2(nsel9), .B1(s11), .B2(nh3), .C1(s13), .Y(rd_dn));
  sg13g2_inv_1 u_rddi (.A(rd_dn), .Y(rd_d));
  sg13g2_dfrbpq_1 u_rd (.CLK(clk), .D(rd_d), .RESET_B(clr_n), .Q(ready));
endmodule
