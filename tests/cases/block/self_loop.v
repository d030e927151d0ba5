// Inverter that drives its own input

module self_loop (y);
  output y;
  zpg_inv_1 u1 (.A(y), .Y(y));
endmodule
