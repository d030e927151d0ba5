// SLEEP reaches a flip-flop through a buffer on the virtual rails

module sleep_through_buffer (din, CLK, SLEEP, SLEEP_B, q);
  input din;
  input CLK;
  input SLEEP;
  input SLEEP_B;
  output q;
  wire sleep_late;
  zpg_buf_1 u1 (.A(SLEEP), .X(sleep_late));
  zpg_dff_d0q0_1 ff0 (.D(din), .CLK(CLK), .SLEEP(sleep_late), .Q(q));
endmodule
