// Instance with a positional connection

module garbled_instance (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (a, y);
endmodule
