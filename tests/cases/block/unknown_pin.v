// Inverter with a pin it does not have

module unknown_pin (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Z(y));
endmodule
