// Wire declared twice

module repeated_wire (a, y);
  input a;
  output y;
  wire n1;
  wire n1;
  zpg_inv_1 u1 (.A(a), .Y(n1));
  zpg_inv_1 u2 (.A(n1), .Y(y));
endmodule
