// behavioural model of inc16_arb8, for the kit's own platforms and the testbench
module inc16_arb8 (
    input  wire [15:0] A,
    input  wire        INC,
    input  wire        CI,
    output wire [15:0] S,
    output wire        COUT,
    input  wire [7:0]  REQ,
    input  wire        EN,
    output wire [7:0]  GRANT
);

    assign {COUT, S} = A + INC + CI;

    // the lowest-numbered request wins: REQ & -REQ keeps its lowest set bit
    assign GRANT = EN ? (REQ & (~REQ + 8'd1)) : 8'd0;

endmodule
