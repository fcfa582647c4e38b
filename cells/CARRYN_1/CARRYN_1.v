// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module CARRYN_1 (A, B, CI, CON, VPWR, VGND, VPB, VNB);
    input A;
    input B;
    input CI;
    output CON;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign CON = ~(((A & B) | (A & CI)) | (B & CI));

    // delays of the when-less tables at slew 0.1 ns and load 0.005 pF (index 3 of each axis)
    specify
        (A => CON) = (0.14397, 0.09475);
        (B => CON) = (0.15012, 0.09103);
        (CI => CON) = (0.12889, 0.08701);
    endspecify
endmodule
