// Inverter with a supply pin connected

module supply_pin (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a), .Y(y), .VPWR(a));
endmodule
