// Inverter with its input connected twice

module repeated_pin (a, b, y);
  input a, b;
  output y;
  zpg_inv_1 u1 (.A(a), .A(b), .Y(y));
endmodule
