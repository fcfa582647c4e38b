// written by ubchain char from the Liberty of tt_025C_1v80; do not edit
`timescale 1ns / 1ps

module TAP (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
