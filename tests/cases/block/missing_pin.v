// Flip-flop without its SLEEP pin

module missing_pin (d, CLK, SLEEP, q);
  input d, CLK, SLEEP;
  output q;
  zpg_dff_d0q0_1 ff0 (.D(d), .CLK(CLK), .Q(q));
endmodule
