// 16-bit incrementer S = A + INC + CI with carry out, and an 8-way fixed-priority arbiter,
// built from ubchain cells only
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

    localparam GROUPS = 3;

    // constants
    wire zero;
    wire one;
    (* keep *) TIEHL tie (.HI(one), .LO(zero));

    // bit 0: three operands meet
    wire operand_sum;
    wire carry_one_bar;
    wire carry_lookahead;
    wire [16:1] carry;
    (* keep *) INCB_1 operands (.A(INC), .CI(CI), .S(operand_sum), .CO());
    (* keep *) INCB_1 sum_zero (.A(A[0]), .CI(operand_sum), .S(S[0]), .CO());
    (* keep *) CARRYN_2 carry_zero (.A(A[0]), .B(INC), .CI(CI), .CON(carry_one_bar));
    (* keep *) INV_4 lookahead_drive (.A(carry_one_bar), .Y(carry_lookahead));
    (* keep *) INV_1 sum_drive (.A(carry_one_bar), .Y(carry[1]));

    // group propagates A[1..4], A[5..8], A[9..12]: a NOR2 of two NAND2, which are CARRYN_1
    // with CI tied low (NAND2) or high (NOR2)
    wire [GROUPS - 1:0] group_propagate;
    wire [2 * GROUPS - 1:0] pair_bar;
    genvar group, pair;
    generate
        for (group = 0; group < GROUPS; group = group + 1) begin : propagate
            for (pair = 0; pair < 2; pair = pair + 1) begin : pairs
                (* keep *) CARRYN_1 nand2 (.A(A[4 * group + 2 * pair + 1]), .B(A[4 * group + 2 * pair + 2]),
                                           .CI(zero), .CON(pair_bar[2 * group + pair]));
            end
            (* keep *) CARRYN_1 nor2 (.A(pair_bar[2 * group]), .B(pair_bar[2 * group + 1]), .CI(one),
                                      .CON(group_propagate[group]));
        end
    endgenerate

    // group carries: GPC_1 with GH tied low gives two ANDs, P = PH & PL and G = PH & GL; the
    // second group's propagate goes to PL pins only, because its NOR2 rises through two pfets
    wire propagate_upper;
    (* keep *) GPC_1 carry_five (.GH(zero), .PH(carry_lookahead), .GL(zero), .PL(group_propagate[0]),
                                 .G(), .P(carry[5]));
    (* keep *) GPC_1 propagate_pair (.GH(zero), .PH(group_propagate[2]), .GL(zero), .PL(group_propagate[1]),
                                     .G(), .P(propagate_upper));
    (* keep *) GPC_1 carry_upper (.GH(zero), .PH(carry[5]), .GL(propagate_upper), .PL(group_propagate[1]),
                                  .G(carry[13]), .P(carry[9]));

    // sum bits 1..15; inside a group the carry ripples through CO, and bit 15's CO is the carry out
    genvar bit_index;
    generate
        for (bit_index = 1; bit_index < 16; bit_index = bit_index + 1) begin : sum
            if (bit_index % 4 == 0) begin : group_end
                (* keep *) INCB_1 increment (.A(A[bit_index]), .CI(carry[bit_index]), .S(S[bit_index]), .CO());
            end else begin : ripple
                (* keep *) INCB_1 increment (.A(A[bit_index]), .CI(carry[bit_index]), .S(S[bit_index]),
                                             .CO(carry[bit_index + 1]));
            end
        end
    endgenerate
    (* keep *) BUF_2 carry_out (.A(carry[16]), .X(COUT));

    // arbiter: the enable ripples from request 0 upwards until a request is asserted
    wire [8:0] enable_chain;
    assign enable_chain[0] = EN;
    genvar request;
    generate
        for (request = 0; request < 8; request = request + 1) begin : arbiter
            (* keep *) PRIOB_1 stage (.REQ(REQ[request]), .EN_IN(enable_chain[request]),
                                     .GRANT(GRANT[request]), .EN_OUT(enable_chain[request + 1]));
        end
    endgenerate

endmodule
