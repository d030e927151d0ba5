// Second module after the first

module garbled_two_modules (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule

module other (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
