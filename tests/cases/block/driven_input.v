// Input port that a gate drives as well

module driven_input (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(y), .Y(a));
  zpg_inv_1 u2 (.A(a), .Y(y));
endmodule
