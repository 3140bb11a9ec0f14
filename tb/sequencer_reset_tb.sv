// Reset test of the autoload sequencer: unknown output bits after an asynchronous reset
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int OUTPUT_BITS = 20;
    localparam int LOAD_LIMIT_CYCLES = 1000;

    logic clk = 1'b0;
    logic clock_running = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [3:0] mem_q = 4'b0101;

    logic mem_pd;
    logic mem_clk;
    logic [5:0] mem_addr;
    logic load_valid;
    logic [5:0] load_addr;
    logic [3:0] load_data;
    logic done;

    integer unknowns = 0;
    integer checks = 0;

    autoload_sequencer sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .mem_pd(mem_pd),
        .mem_clk(mem_clk),
        .mem_addr(mem_addr),
        .mem_q(mem_q),
        .load_valid(load_valid),
        .load_addr(load_addr),
        .load_data(load_data),
        .done(done)
    );

    // The clock only toggles while clock_running is set, so a reset can be asserted with no edge after it.
    always begin
        #5;
        if (clock_running)
            clk = ~clk;
    end

    task automatic check(input string instant);
        logic [OUTPUT_BITS-1:0] outputs;
        integer found;

        outputs = {mem_pd, mem_clk, mem_addr, load_valid, load_addr, load_data, done};
        found = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                found++;
        unknowns += found;
        checks++;
        $display("%0.3f ns %0s: mem_pd %b mem_clk %b mem_addr %b load_valid %b load_addr %b load_data %b done %b, %0d unknown",
                 $realtime, instant, mem_pd, mem_clk, mem_addr, load_valid, load_addr, load_data, done, found);
    endtask

    initial begin
        int cycles;

        // reset before any clock edge
        #3 rst_n = 1'b0;
        #0.1 check("reset asserted, no clock edge yet");
        #2 check("2 ns into reset");
        #10 check("12 ns into reset");
        #5 rst_n = 1'b1;
        #0.1 check("reset released, no clock edge yet");
        #4 check("4 ns after release");

        // into the reads of a load
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        #1 check("running, idle");
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!(mem_clk === 1'b1 && mem_addr === 6'd10) && cycles < LOAD_LIMIT_CYCLES) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (cycles == LOAD_LIMIT_CYCLES)
            $fatal(1, "the load did not reach address 10 in %0d cycles", LOAD_LIMIT_CYCLES);

        // reset in the sense phase of a read, the clock stopped high
        clock_running = 1'b0;
        #1 check("in a read, before reset");
        #1 rst_n = 1'b0;
        #0.1 check("reset asserted in a read, no clock edge after it");
        #3 check("3 ns into reset");
        #20 check("23 ns into reset");
        rst_n = 1'b1;
        #0.1 check("reset released, no clock edge yet");
        #6 check("6 ns after release");

        // clock again
        clock_running = 1'b1;
        repeat (5) @(posedge clk);
        #1 check("running again after reset");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
