// Written by ibsplitvt char (ibsplitvt/char/verilog.py) from lib/tt/gdi_f1_1.lib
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

    specify
        (G => Y) = (0.1564, 0.1444);
        (P => Y) = (0.2247, 0.2390);
    endspecify
endmodule
`endcelldefine
