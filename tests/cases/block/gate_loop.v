// Ring of three inverters without a flip-flop

module gate_loop (a, CLK, SLEEP, y);
  input a, CLK, SLEEP;
  output y;
  wire q, n1, n2, n3;
  zpg_dff_d0q0_1 ff0 (.D(a), .CLK(CLK), .SLEEP(SLEEP), .Q(q));
  zpg_inv_1 u1 (.A(n3), .Y(n1));
  zpg_inv_1 u2 (.A(n1), .Y(n2));
  zpg_inv_1 u3 (.A(n2), .Y(n3));
  zpg_inv_1 u4 (.A(n2), .Y(y));
endmodule
