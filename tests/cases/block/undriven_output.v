// Output port that nothing drives

module undriven_output (a, y, z);
  input a;
  output y;
  output z;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
