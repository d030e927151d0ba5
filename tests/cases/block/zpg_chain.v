// ZPG chain test block

module zpg_chain (din0, din1, CLK, SLEEP, SLEEP_B, dout0, dout1, dout2, dout3, dout4, q4);
  input din0, din1;
  input CLK;
  input SLEEP;
  input SLEEP_B;
  output dout0, dout1, dout2, dout3, dout4;
  output q4;
  wire q0, q1, q2, q3, q5, q6;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;
  wire n11, n12, n13, n14, n15, n16, n17, n18, n19, n20;
  wire n21, n22, n23, n24, n25, n26, n27, n28, n29, n30;
  wire n31, n32, n33, n34;
  wire tie_high, tie_low, m1, m2, m3, sleep_late;

  // din0 to ff0, four stages
  zpg_inv_1 u1 (.A(din0), .Y(n1));
  zpg_inv_1 u2 (.A(n1), .Y(n2));
  zpg_inv_1 u3 (.A(n2), .Y(n3));
  zpg_inv_1 u4 (.A(n3), .Y(n4));
  zpg_dff_d0q0_1 ff0 (.D(n4), .CLK(CLK), .SLEEP(SLEEP), .Q(q0));

  // din1 to dout0, three stages
  zpg_inv_1 u5 (.A(din1), .Y(n5));
  zpg_inv_1 u6 (.A(n5), .Y(n6));
  zpg_inv_1 u7 (.A(n6), .Y(dout0));

  // ff0 to ff2, four stages
  zpg_inv_1 u8 (.A(q0), .Y(n7));
  zpg_inv_1 u9 (.A(n7), .Y(n8));
  zpg_inv_1 u10 (.A(n8), .Y(n9));
  zpg_inv_1 u11 (.A(n9), .Y(n10));
  zpg_dff_d0q0_1 ff2 (.D(n10), .CLK(CLK), .SLEEP(SLEEP), .Q(q2));

  // ff6 back to ff1, two stages; ff1, ff3, ff5 and ff6 form a ring
  zpg_inv_1 u12 (.A(q6), .Y(n11));
  zpg_inv_1 u13 (.A(n11), .Y(n12));
  zpg_dff_d0q0_1 ff1 (.D(n12), .CLK(CLK), .SLEEP(SLEEP), .Q(q1));

  // ff1 to ff3, four stages; n18 also drives u18
  zpg_inv_1 u14 (.A(q1), .Y(n17));
  zpg_inv_1 u15 (.A(n17), .Y(n18));
  zpg_inv_1 u16 (.A(n18), .Y(n19));
  zpg_inv_1 u17 (.A(n19), .Y(n20));
  zpg_dff_d0q0_1 ff3 (.D(n20), .CLK(CLK), .SLEEP(SLEEP), .Q(q3));

  // n18 to dout1, three stages
  zpg_inv_1 u18 (.A(n18), .Y(n13));
  zpg_inv_1 u19 (.A(n13), .Y(n14));
  zpg_inv_1 u20 (.A(n14), .Y(dout1));

  // ff2 to ff4, two stages
  zpg_inv_1 u21 (.A(q2), .Y(n15));
  zpg_inv_1 u22 (.A(n15), .Y(n16));
  zpg_dff_d0q0_1 ff4 (.D(n16), .CLK(CLK), .SLEEP(SLEEP), .Q(q4));

  // ff3 to ff5, six stages
  zpg_inv_1 u23 (.A(q3), .Y(n21));
  zpg_inv_1 u24 (.A(n21), .Y(n22));
  zpg_inv_1 u25 (.A(n22), .Y(n23));
  zpg_inv_1 u26 (.A(n23), .Y(n24));
  zpg_inv_1 u27 (.A(n24), .Y(n25));
  zpg_inv_1 u28 (.A(n25), .Y(n26));
  zpg_dff_d0q0_1 ff5 (.D(n26), .CLK(CLK), .SLEEP(sleep_late), .Q(q5));

  // ff4 to dout2, one stage
  zpg_inv_1 u29 (.A(q4), .Y(dout2));

  // ff5 to ff6, four stages
  zpg_inv_1 u30 (.A(q5), .Y(n27));
  zpg_inv_1 u31 (.A(n27), .Y(n28));
  zpg_inv_1 u32 (.A(n28), .Y(n29));
  zpg_inv_1 u33 (.A(n29), .Y(n30));
  zpg_dff_d0q0_1 ff6 (.D(n30), .CLK(CLK), .SLEEP(sleep_late), .Q(q6));

  // ff6 to dout3, five stages
  zpg_inv_1 u34 (.A(q6), .Y(n31));
  zpg_inv_1 u35 (.A(n31), .Y(n32));
  zpg_inv_1 u36 (.A(n32), .Y(n33));
  zpg_inv_1 u37 (.A(n33), .Y(n34));
  zpg_inv_1 u38 (.A(n34), .Y(dout3));

  // din1 to dout4 through the two-input gates, each held open by the tie cell
  zpg_conb_1 tie0 (.HI(tie_high), .LO(tie_low));
  zpg_buf_1 v1 (.A(din1), .X(m1));
  zpg_nand2_1 v2 (.A(m1), .B(tie_high), .Y(m2));
  zpg_nor2_1 v3 (.A(m2), .B(tie_low), .Y(m3));
  zpg_buf_4 v4 (.A(m3), .X(dout4));

  // SLEEP reaches ff5 and ff6 through an always-on buffer
  zpg_bufao_1 s1 (.A(SLEEP), .X(sleep_late));
endmodule
