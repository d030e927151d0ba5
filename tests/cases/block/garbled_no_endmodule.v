// Module without endmodule

module garbled_no_endmodule (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
