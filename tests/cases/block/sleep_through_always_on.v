// SLEEP reaches a flip-flop through two always-on buffers

module sleep_through_always_on (din, CLK, SLEEP, SLEEP_B, q);
  input din;
  input CLK;
  input SLEEP;
  input SLEEP_B;
  output q;
  wire sleep_a, sleep_b;
  zpg_bufao_1 u1 (.A(SLEEP), .X(sleep_a));
  zpg_bufao_4 u2 (.A(sleep_a), .X(sleep_b));
  zpg_dff_d0q0_1 ff0 (.D(din), .CLK(CLK), .SLEEP(sleep_b), .Q(q));
endmodule
