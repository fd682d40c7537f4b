// Written by ibsplitvt char (ibsplitvt/char/verilog.py) from lib/tt/sg2_nand2_1.lib
`timescale 1ns / 1ps

`celldefine
module sg2_nand2_1 (
    Y_F, Y_R, A_F, A_R, B_F, B_R
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Y_F;
    output Y_R;
    input A_F;
    input A_R;
    input B_F;
    input B_R;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign Y_F = !(A_F&A_R&B_F&B_R);
    assign Y_R = !(A_F&A_R&B_F&B_R);

    specify
        (A_F => Y_F) = (0.1721, 0.0721);
        (A_R => Y_F) = (0.1721, 0.0721);
        (B_F => Y_F) = (0.1616, 0.0723);
        (B_R => Y_F) = (0.1616, 0.0723);
        (A_F => Y_R) = (0.1253, 0.0878);
        (A_R => Y_R) = (0.1253, 0.0878);
        (B_F => Y_R) = (0.1345, 0.0896);
        (B_R => Y_R) = (0.1345, 0.0896);
    endspecify
endmodule
`endcelldefine
