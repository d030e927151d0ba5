// Flip-flop forced through an inverted SLEEP

module sleep_inverted (d, CLK, SLEEP, SLEEP_B, q);
  input d, CLK, SLEEP, SLEEP_B;
  output q;
  wire sleep_b;
  zpg_inv_1 u1 (.A(SLEEP), .Y(sleep_b));
  zpg_dff_d0q0_1 ff0 (.D(d), .CLK(CLK), .SLEEP(sleep_b), .Q(q));
endmodule
