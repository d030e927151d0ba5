// Two instances of one name

module repeated_instance (a, y);
  input a;
  output y;
  wire n1;
  zpg_inv_1 u1 (.A(a), .Y(n1));
  zpg_inv_1 u1 (.A(n1), .Y(y));
endmodule
