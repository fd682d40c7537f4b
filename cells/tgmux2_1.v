// Written by ibsplitvt char (ibsplitvt/char/verilog.py) from lib/tt/tgmux2_1.lib
`timescale 1ns / 1ps

`celldefine
module tgmux2_1 (
    X, A0, A1, S
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output X;
    input A0;
    input A1;
    input S;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign X = (A0&!S) | (A1&S);

    specify
        if (!A1&!S) (A0 => X) = (0.1456, 0.1577);
        if (A1&!S) (A0 => X) = (0.1456, 0.1578);
        if (!A0&S) (A1 => X) = (0.1448, 0.1628);
        if (A0&S) (A1 => X) = (0.1448, 0.1629);
        if (!A0&A1) (S => X) = (0.1176, 0.1453);
        if (A0&!A1) (S => X) = (0.1707, 0.1236);
    endspecify
endmodule
`endcelldefine
