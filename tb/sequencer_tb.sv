// Self-checking testbench of the autoload sequencer around the macro model
`timescale 1ns / 1ps

// One sequencer and one macro model with their checks
module sequencer_lane #(
    parameter IMAGE = "",
    parameter NAME = "",
    parameter real T_DECODER_NS = -1.0,
    parameter real T_WORDLINE_NS = -1.0,
    parameter real T_BITLINE_NS = -1.0,
    parameter real T_SENSE_NS = -1.0,
    parameter real T_OUTPUT_NS = -1.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic done
);

    localparam int WORDS = 64;
    localparam real SETUP_NS = 1.0;
    localparam real HOLD_NS = 1.0;
    localparam real WAKE_NS = 500.0;
    localparam real LONG_AGO_NS = -1.0e9;

    logic mem_pd;
    logic mem_clk;
    logic [5:0] mem_addr;
    wire [3:0] mem_q;
    logic load_valid;
    logic [5:0] load_addr;
    logic [3:0] load_data;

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

    agofloat_model #(
        .IMAGE(IMAGE),
        .T_DECODER_NS(T_DECODER_NS),
        .T_WORDLINE_NS(T_WORDLINE_NS),
        .T_BITLINE_NS(T_BITLINE_NS),
        .T_SENSE_NS(T_SENSE_NS),
        .T_OUTPUT_NS(T_OUTPUT_NS)
    ) model (
        .PD(mem_pd),
        .CLK(mem_clk),
        .A(mem_addr),
        .Q(mem_q)
    );

    logic [3:0] image [0:WORDS-1];
    logic [15:0] controls;
    integer failures = 0;
    integer loads_started = 0;
    integer loads_done = 0;
    integer words = 0;
    integer rises = 0;
    integer load_cycles = 0;
    integer first_load_cycles = -1;
    integer setup_count = 0;
    integer hold_count = 0;
    logic loading = 1'b0;
    logic waiting_first_rise = 1'b0;
    realtime pd_fall_time = LONG_AGO_NS;
    realtime fall_time = LONG_AGO_NS;
    realtime address_time = LONG_AGO_NS;
    realtime least_setup_ns = 1.0e9;
    realtime least_hold_ns = 1.0e9;
    realtime least_wake_ns = 1.0e9;

    initial $readmemh(IMAGE, image);

    task automatic fail(input string message);
        failures = failures + 1;
        $display("%0.3f ns %0s: failure: %0s", $realtime, NAME, message);
    endtask

    // words, order and end of load, sampled on the system clock
    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            // Icarus 13 reports every concatenation as unknown, so the outputs go through a vector first.
            controls = {mem_pd, mem_clk, mem_addr, load_valid, load_addr, done};
            if ($isunknown(controls))
                fail($sformatf("unknown output: mem_pd %b mem_clk %b mem_addr %b load_valid %b load_addr %b done %b",
                               mem_pd, mem_clk, mem_addr, load_valid, load_addr, done));

            if (!loading && mem_pd === 1'b0) begin
                loading = 1'b1;
                loads_started++;
                words = 0;
                rises = 0;
                load_cycles = 0;
            end

            if (loading)
                load_cycles++;

            if (load_valid === 1'b1) begin
                if (!loading) begin
                    fail($sformatf("word outside a load, address %0d", load_addr));
                end else begin
                    if (words >= WORDS || load_addr !== words[5:0])
                        fail($sformatf("word %0d of the load has address %0d", words, load_addr));
                    if ($isunknown(load_data))
                        fail($sformatf("unknown data %b captured at address %0d", load_data, load_addr));
                    else if (!$isunknown(load_addr) && load_data !== image[load_addr])
                        fail($sformatf("address %0d read %h, the image holds %h", load_addr, load_data,
                                       image[load_addr]));
                    words++;
                end
            end

            if (loading && done === 1'b1) begin
                loading = 1'b0;
                loads_done++;
                if (words != WORDS)
                    fail($sformatf("done after %0d words", words));
                if (rises != WORDS)
                    fail($sformatf("done after %0d reads of the macro", rises));
                if (mem_pd !== 1'b1)
                    fail("macro still awake after done");
                if (first_load_cycles < 0)
                    first_load_cycles = load_cycles;
                else if (load_cycles != first_load_cycles)
                    fail($sformatf("load took %0d cycles, the first load %0d", load_cycles, first_load_cycles));
            end else if (loading && mem_pd === 1'b1) begin
                fail($sformatf("macro powered down after %0d words, before done", words));
            end
        end
    end

    // wake-up time
    always @(negedge mem_pd) begin
        pd_fall_time = $realtime;
        fall_time = LONG_AGO_NS;
        waiting_first_rise = 1'b1;
    end

    // address window around each mem_clk pulse
    always @(posedge mem_clk) begin
        if (mem_pd === 1'b0) begin
            rises++;
            if (waiting_first_rise) begin
                waiting_first_rise = 1'b0;
                if ($realtime - pd_fall_time < least_wake_ns)
                    least_wake_ns = $realtime - pd_fall_time;
                if ($realtime - pd_fall_time < WAKE_NS)
                    fail($sformatf("mem_clk rose %0.3f ns after mem_pd fell", $realtime - pd_fall_time));
            end
            setup_count++;
            if ($realtime - address_time < least_setup_ns)
                least_setup_ns = $realtime - address_time;
            if ($realtime - address_time < SETUP_NS)
                fail($sformatf("mem_addr changed %0.3f ns before mem_clk rose", $realtime - address_time));
            if ($isunknown(mem_addr))
                fail($sformatf("mem_addr %b unknown as mem_clk rose", mem_addr));
        end
    end

    always @(negedge mem_clk) fall_time = $realtime;

    always @(mem_addr) begin
        address_time = $realtime;
        if (mem_pd === 1'b0 && rst_n === 1'b1) begin
            if (mem_clk !== 1'b0) begin
                fail($sformatf("mem_addr changed to %0d while mem_clk was high", mem_addr));
            end else if (fall_time > LONG_AGO_NS) begin
                hold_count++;
                if ($realtime - fall_time < least_hold_ns)
                    least_hold_ns = $realtime - fall_time;
                if ($realtime - fall_time < HOLD_NS)
                    fail($sformatf("mem_addr changed %0.3f ns after mem_clk fell", $realtime - fall_time));
            end
        end
    end

    // model warnings
    always @(model.violations)
        if (model.violations != 0)
            fail($sformatf("model violation, %0d so far", model.violations));

    task automatic report(input integer loads, output integer total);
        if (loads_started != loads || loads_done != loads)
            fail($sformatf("%0d loads started and %0d done, expected %0d", loads_started, loads_done, loads));
        if (setup_count == 0 || hold_count == 0)
            fail($sformatf("address window not measured (%0d rises, %0d changes after a fall)", setup_count,
                           hold_count));
        $display("%0s: %0d loads, least setup %0.3f ns over %0d rises, least hold %0.3f ns over %0d changes, least wake-up %0.3f ns, model violations %0d",
                 NAME, loads_done, least_setup_ns, setup_count, least_hold_ns, hold_count, least_wake_ns,
                 model.violations);
        total = failures;
    endtask

endmodule


// The same image read with delays at the specification's access limit and at a fast corner
module sequencer_pair #(
    parameter IMAGE = "",
    parameter NAME = ""
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [1:0] done
);

    sequencer_lane #(
        .IMAGE(IMAGE),
        .NAME({NAME, " slow"}),
        .T_DECODER_NS(1.0),
        .T_WORDLINE_NS(1.0),
        .T_BITLINE_NS(4.0),
        .T_SENSE_NS(1.0),
        .T_OUTPUT_NS(1.0)
    ) slow (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .done(done[0])
    );

    sequencer_lane #(
        .IMAGE(IMAGE),
        .NAME({NAME, " fast"}),
        .T_DECODER_NS(0.2),
        .T_WORDLINE_NS(0.3),
        .T_BITLINE_NS(1.2),
        .T_SENSE_NS(0.3),
        .T_OUTPUT_NS(0.3)
    ) fast (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .done(done[1])
    );

endmodule


module sequencer_tb #(
    parameter CASES = "tests/cases/sequencer"
);

    localparam int LOADS = 3;
    // longer than the wake-up and several reads
    localparam int HOLD_CYCLES = 300;
    // A load takes 50 wake-up cycles and 128 read cycles.
    localparam int LOAD_LIMIT_CYCLES = 1000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    wire [11:0] done;
    integer failures = 0;

    always #5 clk = ~clk;

    sequencer_pair #(.IMAGE({CASES, "/zeros.hex"}), .NAME("zeros")) zeros (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done[1:0]));
    sequencer_pair #(.IMAGE({CASES, "/ones.hex"}), .NAME("ones")) ones (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done[3:2]));
    sequencer_pair #(.IMAGE({CASES, "/checkerboard.hex"}), .NAME("checkerboard")) checkerboard (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done[5:4]));
    sequencer_pair #(.IMAGE({CASES, "/wakeup-image-v1.hex"}), .NAME("wakeup-image-v1")) wakeup_image (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done[7:6]));
    sequencer_pair #(.IMAGE({CASES, "/sequencer-image-a.hex"}), .NAME("sequencer-image-a")) image_a (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done[9:8]));
    sequencer_pair #(.IMAGE({CASES, "/sequencer-image-b.hex"}), .NAME("sequencer-image-b")) image_b (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done[11:10]));

    task automatic fail(input string message);
        failures = failures + 1;
        $display("%0.3f ns sequencer_tb: failure: %0s", $realtime, message);
    endtask

    // start is driven on the falling edge, so the sequencer samples it half a cycle later
    task automatic pulse_start(input int cycles);
        @(negedge clk) start = 1'b1;
        repeat (cycles) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_done(input int load);
        int cycles;

        cycles = 0;
        while (done !== '1 && cycles < LOAD_LIMIT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== '1)
            fail($sformatf("load %0d not done in %0d cycles, done %b", load, LOAD_LIMIT_CYCLES, done));
    endtask

    initial begin
        integer total;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        // A second start in the wake-up and two more in the reads must all be ignored.
        pulse_start(1);
        repeat (20) @(negedge clk);
        pulse_start(1);
        repeat (60) @(negedge clk);
        pulse_start(1);
        repeat (40) @(negedge clk);
        pulse_start(3);
        wait_done(1);
        repeat (20) @(negedge clk);

        // start held high past done gives one load only
        @(negedge clk) start = 1'b1;
        @(negedge clk);
        wait_done(2);
        repeat (HOLD_CYCLES) @(negedge clk);
        if (done !== '1)
            fail($sformatf("start held high: done %b after %0d more cycles", done, HOLD_CYCLES));
        start = 1'b0;
        repeat (20) @(negedge clk);

        // a new rising edge after done
        pulse_start(1);
        wait_done(3);
        repeat (20) @(negedge clk);

        // per-lane checks at the end
        zeros.slow.report(LOADS, total);
        failures += total;
        zeros.fast.report(LOADS, total);
        failures += total;
        ones.slow.report(LOADS, total);
        failures += total;
        ones.fast.report(LOADS, total);
        failures += total;
        checkerboard.slow.report(LOADS, total);
        failures += total;
        checkerboard.fast.report(LOADS, total);
        failures += total;
        wakeup_image.slow.report(LOADS, total);
        failures += total;
        wakeup_image.fast.report(LOADS, total);
        failures += total;
        image_a.slow.report(LOADS, total);
        failures += total;
        image_a.fast.report(LOADS, total);
        failures += total;
        image_b.slow.report(LOADS, total);
        failures += total;
        image_b.fast.report(LOADS, total);
        failures += total;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
