// Flip-flop clocked through one inverter

module clock_inverted (d, CLK, SLEEP, SLEEP_B, q);
  input d, CLK, SLEEP, SLEEP_B;
  output q;
  wire clock_b;
  zpg_inv_1 u1 (.A(CLK), .Y(clock_b));
  zpg_dff_d0q0_1 ff0 (.D(d), .CLK(clock_b), .SLEEP(SLEEP), .Q(q));
endmodule
