// Access time of the macro model on the read sequence of the transistor access bench
`timescale 1ns / 1ps

module model_access_tb #(
    parameter string IMAGE = "tests/cases/model/access.hex",
    parameter real T_DECODER_NS = -1.0,
    parameter real T_WORDLINE_NS = -1.0,
    parameter real T_BITLINE_NS = -1.0,
    parameter real T_SENSE_NS = -1.0,
    parameter real T_OUTPUT_NS = -1.0
);

    localparam real PD_FALL_NS = 20.0;
    localparam real FIRST_RISE_NS = 520.0;
    localparam real PERIOD_NS = 20.0;
    localparam real HIGH_NS = 10.0;
    localparam real ADDRESS_LEAD_NS = 5.0;
    localparam int READS = 5;

    logic pd = 1'b1;
    logic clk = 1'b0;
    logic [5:0] address = 6'd0;
    wire [3:0] q;

    logic [5:0] addresses [0:READS-1] = '{6'd63, 6'd62, 6'd63, 6'd62, 6'd63};
    logic [3:0] image [0:63];
    realtime last_change [0:3];

    agofloat_model #(
        .IMAGE(IMAGE),
        .T_DECODER_NS(T_DECODER_NS),
        .T_WORDLINE_NS(T_WORDLINE_NS),
        .T_BITLINE_NS(T_BITLINE_NS),
        .T_SENSE_NS(T_SENSE_NS),
        .T_OUTPUT_NS(T_OUTPUT_NS)
    ) model (
        .PD(pd),
        .CLK(clk),
        .A(address),
        .Q(q)
    );

    // last change of each Q bit
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : watch
        always @(q[bit_index]) last_change[bit_index] = $realtime;
    end

    // stimulus
    initial begin
        realtime rise;

        #(PD_FALL_NS) pd = 1'b0;
        for (int read = 0; read < READS; read++) begin
            rise = FIRST_RISE_NS + read * PERIOD_NS;
            #(rise - (read == 0 ? PERIOD_NS / 2 + ADDRESS_LEAD_NS : ADDRESS_LEAD_NS) - $realtime);
            address = addresses[read];
            #(rise - $realtime) clk = 1'b1;
            #(HIGH_NS) clk = 1'b0;
        end
    end

    // reads and access time
    initial begin
        logic [3:0] expected, previous;
        realtime rise, delay, slowest;
        integer bit_errors, toggles;

        $readmemh(IMAGE, image);
        previous = 4'b0000;
        slowest = -1.0;
        bit_errors = 0;
        toggles = 0;

        for (int read = 0; read < READS; read++) begin
            @(posedge clk);
            rise = $realtime;
            expected = image[addresses[read]];

            // The word is judged at the end of the high phase, before the fall is processed.
            #(HIGH_NS - 0.001);
            for (int b = 0; b < 4; b++) begin
                if (q[b] !== expected[b])
                    bit_errors++;
                if (expected[b] != previous[b]) begin
                    toggles++;
                    if (last_change[b] < rise) begin
                        $display("%0.3f ns: q%0d did not change in read %0d", $realtime, b, read);
                        continue;
                    end
                    delay = last_change[b] - rise;
                    if (delay > slowest)
                        slowest = delay;
                end
            end
            $display("read %0d address %0d word %h expected %h", read, addresses[read], q, expected);
            previous = expected;
        end

        if (toggles == 0 || slowest < 0.0)
            $fatal(1, "no Q bit toggled in %0d reads, so the access time is undefined", READS);
        $display("t_access_ns = %0.4f", slowest);
        $display("bit_errors = %0d", bit_errors);
        $display("violations = %0d", model.violations);
        $finish;
    end

endmodule
