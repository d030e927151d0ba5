// zpg_inv_1 model

`timescale 1ns / 1ps

module zpg_inv_1 (
    input  A,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  KAPWR,
    inout  KAGND,
    inout  VPB,
    inout  VNB
`endif
);

  assign Y = ~A;

endmodule
