// Inverter with an empty connection

module empty_connection (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y());
endmodule
