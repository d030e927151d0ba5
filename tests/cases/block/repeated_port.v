// Port listed twice in the header

module repeated_port (a, y, a);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
