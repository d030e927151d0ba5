// Net that is read but not driven

module undriven_net (a, y, z);
  input a;
  output y, z;
  wire n1;
  zpg_inv_1 u1 (.A(a), .Y(y));
  zpg_inv_1 u2 (.A(n1), .Y(z));
endmodule
