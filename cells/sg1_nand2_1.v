// Written by ibsplitvt char (ibsplitvt/char/verilog.py) from lib/tt/sg1_nand2_1.lib
`timescale 1ns / 1ps

`celldefine
module sg1_nand2_1 (
    Y, A, B
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y;
    input A;
    input B;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign Y = !(A&B);

    specify
        (A => Y) = (0.0847, 0.0457);
        (B => Y) = (0.0731, 0.0444);
    endspecify
endmodule
`endcelldefine
