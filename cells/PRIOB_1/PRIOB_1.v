// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module PRIOB_1 (REQ, EN_IN, GRANT, EN_OUT, VPWR, VGND, VPB, VNB);
    input REQ;
    input EN_IN;
    output GRANT;
    output EN_OUT;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign GRANT = REQ & EN_IN;
    assign EN_OUT = EN_IN & ~REQ;

    // delays of the when-less tables at slew 0.1 ns and load 0.005 pF (index 3 of each axis)
    specify
        (REQ => GRANT) = (0.14271, 0.16613);
        (EN_IN => GRANT) = (0.14435, 0.15540);
        (REQ => EN_OUT) = (0.20231, 0.16261);
        (EN_IN => EN_OUT) = (0.10411, 0.11351);
    endspecify
endmodule
