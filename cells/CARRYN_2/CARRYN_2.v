// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module CARRYN_2 (A, B, CI, CON, VPWR, VGND, VPB, VNB);
    input A;
    input B;
    input CI;
    output CON;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign CON = ~(((A & B) | (A & CI)) | (B & CI));

    // delays of the when-less tables at slew 0.1 ns and load 0.01 pF (index 3 of each axis)
    specify
        (A => CON) = (0.14211, 0.09437);
        (B => CON) = (0.14979, 0.09112);
        (CI => CON) = (0.12739, 0.08615);
    endspecify
endmodule
