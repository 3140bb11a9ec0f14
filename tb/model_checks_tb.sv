// Checks that the macro model flags the cases it must and reads through the cases it must not flag
`timescale 1ns / 1ps

module model_checks_tb #(
    parameter IMAGE = "tests/cases/model/access.hex"
);

    localparam real BLOCK_NS = 0.5;

    logic pd = 1'b1;
    logic clk = 1'b0;
    logic [5:0] address = 6'd0;
    wire [3:0] q;
    integer failures = 0;

    agofloat_model #(
        .IMAGE(IMAGE),
        .T_DECODER_NS(BLOCK_NS),
        .T_WORDLINE_NS(BLOCK_NS),
        .T_BITLINE_NS(BLOCK_NS),
        .T_SENSE_NS(BLOCK_NS),
        .T_OUTPUT_NS(BLOCK_NS)
    ) model (
        .PD(pd),
        .CLK(clk),
        .A(address),
        .Q(q)
    );

    task automatic expect_q(input logic [3:0] wanted, input integer violations, input string where);
        if (q !== wanted || model.violations != violations) begin
            failures++;
            $display("FAIL %s at %0.3f ns: Q %b, expected %b; %0d violations, expected %0d", where, $realtime, q,
                     wanted, model.violations, violations);
        end
    endtask

    initial begin
        // normal read of F after the wake-up
        #20 pd = 1'b0;
        #485 address = 6'd63;
        #15 clk = 1'b1;
        #5 expect_q(4'hf, 0, "read after wake-up");
        #5 clk = 1'b0;

        // power-down with CLK low, then a rise while powered down
        #10 pd = 1'b1;
        #1 expect_q(4'h0, 0, "power-down");
        #19 clk = 1'b1;
        #2 expect_q(4'h0, 0, "CLK rising in power-down");

        // PD falling while CLK is high starts a read with no address window
        #3 pd = 1'b0;
        #1 expect_q(4'bxxxx, 1, "PD falling while CLK high");
        #4 clk = 1'b0;
        #5 expect_q(4'bxxxx, 1, "after the flagged read");

        // the next read, a whole wake-up later, is clean
        #490 address = 6'd62;
        #15 clk = 1'b1;
        #5 expect_q(4'h0, 1, "read after the flagged one");
        #5 clk = 1'b0;

        // an address change 0.5 ns before CLK rises breaks setup
        #9.5 address = 6'd63;
        #0.5 clk = 1'b1;
        #5 expect_q(4'bxxxx, 2, "setup violation");
        #5 clk = 1'b0;

        $display("check_failures = %0d", failures);
        $finish;
    end

endmodule
