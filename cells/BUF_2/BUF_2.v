// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module BUF_2 (A, X, VPWR, VGND, VPB, VNB);
    input A;
    output X;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign X = A;

    // delays of the when-less tables at slew 0.1 ns and load 0.01 pF (index 3 of each axis)
    specify
        (A => X) = (0.10511, 0.11897);
    endspecify
endmodule
