/* Block comment before the module */
module block_comment (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
