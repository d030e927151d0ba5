// Flip-flop whose D is high in sleep

module data_high (d, CLK, SLEEP, SLEEP_B, q);
  input d, CLK, SLEEP, SLEEP_B;
  output q;
  wire n1, n2, n3;
  zpg_inv_1 u1 (.A(d), .Y(n1));
  zpg_dff_d0q0_1 ff0 (.D(n1), .CLK(CLK), .SLEEP(SLEEP), .Q(n2));
  zpg_inv_1 u2 (.A(n2), .Y(n3));
  zpg_inv_1 u3 (.A(n3), .Y(q));
endmodule
