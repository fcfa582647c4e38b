// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module TIEHL (HI, LO, VPWR, VGND, VPB, VNB);
    output HI;
    output LO;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
