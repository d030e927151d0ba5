// zpg_fill_1 model

`timescale 1ns / 1ps

module zpg_fill_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout KAPWR,
    inout KAGND,
    inout VPB,
    inout VNB
`endif
);

endmodule
