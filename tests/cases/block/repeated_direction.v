// Port declared as input and as output

module repeated_direction (a, y);
  input a;
  output y;
  output a;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
