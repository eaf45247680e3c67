// block_pixels: the issue-7 place-and-route block (flow/openroad/block.tcl, `make block`).
// Four pixels of five hit inputs each. Pixels 0 and 2 decide with scv_tlff5_maj3_1 (majority of 5),
// pixels 1 and 3 with scv_tlff5_seed4_1 (seed A plus one neighbour). The threshold flops feed kit logic
// (any-pixel OR, two-pixel coincidence, a 2-bit event counter) registered in kit flops sg13g2_dfrbp_1.
// Trim inputs TL/TR are tied to each cell's trained code (fingers.txt 'trimcode'): maj3 L=3 R=0, seed4 L=1 R=0.
// Structural netlist of kit cells and scv_ cells; tap and fill cells are added by the flow.
module block_pixels (clk, rst_n, hit, any_q, coinc_q, cnt_q);
  input clk, rst_n;
  input [19:0] hit;
  output any_q, coinc_q;
  output [1:0] cnt_q;

  wire ck;
  wire [3:0] y, lo, hi;
  wire any_d, c01, c23, coinc_d, c0_d, c1_d, c1_x, any_qn, coinc_qn, cnt0_qn, cnt1_qn;

  sg13g2_buf_4 u_ckbuf (.A(clk), .X(ck));

  // trim ties, one pair per threshold flop
  sg13g2_tielo t_lo0 (.L_LO(lo[0]));
  sg13g2_tiehi t_hi0 (.L_HI(hi[0]));
  sg13g2_tielo t_lo1 (.L_LO(lo[1]));
  sg13g2_tiehi t_hi1 (.L_HI(hi[1]));
  sg13g2_tielo t_lo2 (.L_LO(lo[2]));
  sg13g2_tiehi t_hi2 (.L_HI(hi[2]));
  sg13g2_tielo t_lo3 (.L_LO(lo[3]));
  sg13g2_tiehi t_hi3 (.L_HI(hi[3]));

  scv_tlff5_maj3_1  p0 (.A(hit[0]),  .B(hit[1]),  .C(hit[2]),  .D(hit[3]),  .E(hit[4]),  .CLK(ck),
                        .TL({lo[0],hi[0],hi[0]}), .TR({lo[0],lo[0],lo[0]}), .Y(y[0]));
  scv_tlff5_seed4_1 p1 (.A(hit[5]),  .B(hit[6]),  .C(hit[7]),  .D(hit[8]),  .E(hit[9]),  .CLK(ck),
                        .TL({lo[1],lo[1],hi[1]}), .TR({lo[1],lo[1],lo[1]}), .Y(y[1]));
  scv_tlff5_maj3_1  p2 (.A(hit[10]), .B(hit[11]), .C(hit[12]), .D(hit[13]), .E(hit[14]), .CLK(ck),
                        .TL({lo[2],hi[2],hi[2]}), .TR({lo[2],lo[2],lo[2]}), .Y(y[2]));
  scv_tlff5_seed4_1 p3 (.A(hit[15]), .B(hit[16]), .C(hit[17]), .D(hit[18]), .E(hit[19]), .CLK(ck),
                        .TL({lo[3],lo[3],hi[3]}), .TR({lo[3],lo[3],lo[3]}), .Y(y[3]));

  // kit logic
  sg13g2_or4_1  u_any  (.A(y[0]), .B(y[1]), .C(y[2]), .D(y[3]), .X(any_d));
  sg13g2_and2_1 u_c01  (.A(y[0]), .B(y[1]), .X(c01));
  sg13g2_and2_1 u_c23  (.A(y[2]), .B(y[3]), .X(c23));
  sg13g2_or2_1  u_cn   (.A(c01), .B(c23), .X(coinc_d));
  // 2-bit counter of cycles with any hit: c0 ^= any, c1 ^= (any & c0)
  sg13g2_xor2_1 u_x0   (.A(any_q), .B(cnt_q[0]), .X(c0_d));
  sg13g2_and2_1 u_a1   (.A(any_q), .B(cnt_q[0]), .X(c1_x));
  sg13g2_xor2_1 u_x1   (.A(c1_x), .B(cnt_q[1]), .X(c1_d));

  sg13g2_dfrbp_1 r_any   (.CLK(ck), .RESET_B(rst_n), .D(any_d),   .Q(any_q),    .Q_N(any_qn));
  sg13g2_dfrbp_1 r_coinc (.CLK(ck), .RESET_B(rst_n), .D(coinc_d), .Q(coinc_q),  .Q_N(coinc_qn));
  sg13g2_dfrbp_1 r_cnt0  (.CLK(ck), .RESET_B(rst_n), .D(c0_d),    .Q(cnt_q[0]), .Q_N(cnt0_qn));
  sg13g2_dfrbp_1 r_cnt1  (.CLK(ck), .RESET_B(rst_n), .D(c1_d),    .Q(cnt_q[1]), .Q_N(cnt1_qn));
endmodule
