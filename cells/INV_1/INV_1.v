// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module INV_1 (A, Y, VPWR, VGND, VPB, VNB);
    input A;
    output Y;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign Y = ~A;

    // delays of the when-less tables at slew 0.1 ns and load 0.005 pF (index 3 of each axis)
    specify
        (A => Y) = (0.07479, 0.05612);
    endspecify
endmodule
