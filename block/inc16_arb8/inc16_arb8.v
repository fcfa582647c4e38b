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

    localparam LEVELS = 4;

    // constants
    wire zero;
    wire one;
    (* keep *) TIEHL tie (.HI(one), .LO(zero));

    // bit 0: three operands meet
    wire operand_sum;
    wire operand_carry;
    wire carry_one_bar;
    wire carry_one;
    wire carry_one_buffered;
    (* keep *) INCB_1 operands (.A(INC), .CI(CI), .S(operand_sum), .CO(operand_carry));
    (* keep *) INCB_1 sum_zero (.A(A[0]), .CI(operand_sum), .S(S[0]), .CO());
    (* keep *) CARRYN_1 carry_zero (.A(A[0]), .B(INC), .CI(CI), .CON(carry_one_bar));
    (* keep *) INV_1 carry_polarity (.A(carry_one_bar), .Y(carry_one));
    (* keep *) BUF_2 carry_fanout (.A(carry_one), .X(carry_one_buffered));

    // prefix tree (Sklansky) over positions 0..14: position 0 generates the carry into
    // bit 1, and every higher position only propagates (generate 0, propagate A[j])
    wire [14:0] generate_level [0:LEVELS];
    wire [14:0] propagate_level [0:LEVELS];
    assign generate_level[0] = {{14{zero}}, carry_one_buffered};
    assign propagate_level[0] = {A[14:1], zero};

    genvar level, position;
    generate
        for (level = 1; level <= LEVELS; level = level + 1) begin : tree
            for (position = 0; position < 15; position = position + 1) begin : node
                if ((position % (1 << level)) >= (1 << (level - 1))) begin : combine
                    localparam integer LOW = ((position >> (level - 1)) << (level - 1)) - 1;
                    (* keep *) GPC_1 prefix (
                        .GH(generate_level[level - 1][position]),
                        .PH(propagate_level[level - 1][position]),
                        .GL(generate_level[level - 1][LOW]),
                        .PL(propagate_level[level - 1][LOW]),
                        .G(generate_level[level][position]),
                        .P(propagate_level[level][position]));
                end else begin : pass
                    assign generate_level[level][position] = generate_level[level - 1][position];
                    assign propagate_level[level][position] = propagate_level[level - 1][position];
                end
            end
        end
    endgenerate

    // sum bits 1..15; the last bit's carry is the carry out
    wire [15:1] carry;
    assign carry = generate_level[LEVELS][14:0];
    genvar bit_index;
    generate
        for (bit_index = 1; bit_index < 16; bit_index = bit_index + 1) begin : sum
            if (bit_index == 15) begin : last
                (* keep *) INCB_1 increment (.A(A[15]), .CI(carry[15]), .S(S[15]), .CO(COUT));
            end else begin : middle
                (* keep *) INCB_1 increment (.A(A[bit_index]), .CI(carry[bit_index]), .S(S[bit_index]), .CO());
            end
        end
    endgenerate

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
