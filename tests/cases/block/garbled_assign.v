// Assign statement

module garbled_assign (a, y);
  input a;
  output y;
  wire n1;
  zpg_inv_1 u1 (.A(a), .Y(n1));
  assign y = n1;
endmodule
