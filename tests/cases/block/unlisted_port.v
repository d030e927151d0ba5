// Output declared but not in the port list

module unlisted_port (a, y);
  input a;
  output y, z;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
