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
        (REQ => GRANT) = (0.16881, 0.14602);
        (EN_IN => GRANT) = (0.16891, 0.15838);
        (REQ => EN_OUT) = (0.16752, 0.20117);
        (EN_IN => EN_OUT) = (0.10061, 0.11474);
    endspecify
endmodule
