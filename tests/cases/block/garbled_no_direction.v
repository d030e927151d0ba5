// Port without a direction

module garbled_no_direction (a, b, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
