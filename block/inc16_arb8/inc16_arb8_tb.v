`timescale 1ns / 1ps
// exhaustive check of inc16_arb8 against a behavioural model
module inc16_arb8_tb;
    reg  [15:0] a;
    reg         increment;
    reg         carry_in;
    reg  [7:0]  request;
    reg         enable;
    wire [15:0] sum;
    wire        carry_out;
    wire [7:0]  grant;

    inc16_arb8 dut (.A(a), .INC(increment), .CI(carry_in), .S(sum), .COUT(carry_out),
                    .REQ(request), .EN(enable), .GRANT(grant));

    integer errors = 0;
    integer vectors = 0;
    integer value;
    integer operands;
    integer pattern;
    integer lowest;
    reg [16:0] expected_sum;
    reg [7:0]  expected_grant;

    initial begin
        // incrementer: every A with every INC and CI
        request = 0;
        enable = 0;
        for (value = 0; value < 65536; value = value + 1) begin
            for (operands = 0; operands < 4; operands = operands + 1) begin
                a = value;
                {increment, carry_in} = operands;
                #5;
                expected_sum = a + increment + carry_in;
                vectors = vectors + 1;
                if ({carry_out, sum} !== expected_sum) begin
                    errors = errors + 1;
                    if (errors <= 10)
                        $display("sum error: A=%h INC=%b CI=%b gave %b_%h, expected %b_%h",
                                 a, increment, carry_in, carry_out, sum,
                                 expected_sum[16], expected_sum[15:0]);
                end
            end
        end

        // arbiter: every request pattern with EN low and high
        a = 0;
        {increment, carry_in} = 0;
        for (pattern = 0; pattern < 512; pattern = pattern + 1) begin
            {enable, request} = pattern;
            #5;
            expected_grant = 0;
            lowest = -1;
            for (value = 7; value >= 0; value = value - 1)
                if (request[value])
                    lowest = value;
            if (enable && lowest >= 0)
                expected_grant[lowest] = 1'b1;
            vectors = vectors + 1;
            if (grant !== expected_grant) begin
                errors = errors + 1;
                if (errors <= 10)
                    $display("grant error: EN=%b REQ=%b gave %b, expected %b",
                             enable, request, grant, expected_grant);
            end
        end

        if (errors == 0)
            $display("TESTBENCH PASS: %0d vectors", vectors);
        else
            $display("TESTBENCH FAIL: %0d of %0d vectors wrong", errors, vectors);
        $finish;
    end
endmodule
