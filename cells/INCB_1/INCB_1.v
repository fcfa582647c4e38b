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
        (A => S) = (0.23658, 0.25212);
        (CI => S) = (0.21488, 0.26315);
        (A => CO) = (0.12049, 0.14648);
        (CI => CO) = (0.11724, 0.13041);
    endspecify
endmodule
