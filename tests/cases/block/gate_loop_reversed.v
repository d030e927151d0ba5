// Ring of three inverters listed against its direction

module gate_loop_reversed (y);
  output y;
  wire n1, n2, n3;
  zpg_inv_1 u3 (.A(n2), .Y(n3));
  zpg_inv_1 u2 (.A(n1), .Y(n2));
  zpg_inv_1 u1 (.A(n3), .Y(n1));
  zpg_inv_1 u4 (.A(n2), .Y(y));
endmodule
