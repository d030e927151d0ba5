// Net with two drivers

module two_drivers (a, b, y);
  input a, b;
  output y;
  wire n1;
  zpg_inv_1 u1 (.A(a), .Y(n1));
  zpg_inv_1 u2 (.A(b), .Y(n1));
  zpg_inv_1 u3 (.A(n1), .Y(y));
endmodule
