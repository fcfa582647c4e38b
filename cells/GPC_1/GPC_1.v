// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module GPC_1 (GH, PH, GL, PL, G, P, VPWR, VGND, VPB, VNB);
    input GH;
    input PH;
    input GL;
    input PL;
    output G;
    output P;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign G = GH | (PH & GL);
    assign P = PH & PL;

    // delays of the when-less tables at slew 0.1 ns and load 0.005 pF (index 3 of each axis)
    specify
        (GH => G) = (0.13437, 0.17975);
        (PH => G) = (0.13657, 0.13933);
        (GL => G) = (0.13755, 0.15666);
        (PH => P) = (0.14555, 0.13894);
        (PL => P) = (0.14743, 0.15340);
    endspecify
endmodule
