// Made-up stand-in for gdi_f1_1's Verilog model in the swap step tests, until the real one lands
`timescale 1ns / 1ps

`celldefine
module gdi_f1_1 (
    Y, G, P
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input G;
    input P;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign Y = !G&P;
endmodule
`endcelldefine
