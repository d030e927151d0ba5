// Switch arrays, tap and fill beside one inverter

module physical_cells (a, SLEEP, SLEEP_B, y);
  input a, SLEEP, SLEEP_B;
  output y;
  zpg_hdr_4 header0 (.SLEEP(SLEEP));
  zpg_ftr_4 footer0 (.SLEEP_B(SLEEP_B));
  zpg_tap_1 tap0 ();
  zpg_fill_1 fill0 ();
  zpg_inv_1 u1 (.A(a), .Y(y));
endmodule
