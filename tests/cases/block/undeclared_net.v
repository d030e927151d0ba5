// Net that no wire declares

module undeclared_net (a, y);
  input a;
  output y;
  wire n1;
  zpg_inv_1 u1 (.A(a), .Y(n1));
  zpg_inv_1 u2 (.A(n2), .Y(y));
endmodule
