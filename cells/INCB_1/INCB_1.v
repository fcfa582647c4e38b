// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module INCB_1 (A, CI, S, CO, VPWR, VGND, VPB, VNB);
    input A;
    input CI;
    output S;
    output CO;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign S = A ^ CI;
    assign CO = A & CI;

    // delays of the when-less tables at slew 0.1 ns and load 0.005 pF (index 3 of each axis)
    specify
        (A => S) = (0.22021, 0.25520);
        (CI => S) = (0.22719, 0.24655);
        (A => CO) = (0.10358, 0.12786);
        (CI => CO) = (0.10046, 0.11977);
    endspecify
endmodule
