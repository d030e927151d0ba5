// Instance over two lines

module garbled_split_instance (a, y);
  input a;
  output y;
  zpg_inv_1 u1 (.A(a),
                .Y(y));
endmodule
