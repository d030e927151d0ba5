// Bus input

module garbled_bus (a, y);
  input [1:0] a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
