// Timed read model of the agofloat macro, for logic simulation.
//
// A rising CLK with PD low starts a read of word A. Q keeps its last value until SAE, is unknown until the access
// time and then drives the word, which it holds until the next read's SAE. A setup, hold, wake-up or clock pulse
// violation, or PD falling while CLK is high, leaves Q unknown for the rest of that read and is counted in
// violations. PD high forces Q low.
`timescale 1ns / 1ps

// IMAGE holds a string but is left untyped, because Icarus 13 can't bind a parent's parameter to a string parameter.
module agofloat_model #(
    parameter IMAGE = "",
    parameter real T_DECODER_NS = -1.0,
    parameter real T_WORDLINE_NS = -1.0,
    parameter real T_BITLINE_NS = -1.0,
    parameter real T_SENSE_NS = -1.0,
    parameter real T_OUTPUT_NS = -1.0,
    parameter real T_SETUP_NS = 1.0,
    parameter real T_HOLD_NS = 1.0,
    parameter real T_WAKE_NS = 500.0,
    parameter real T_HIGH_MIN_NS = 10.0,
    parameter real T_LOW_MIN_NS = 10.0
) (
    input        PD,
    input        CLK,
    input  [5:0] A,
    output [3:0] Q
);

    localparam real T_SAE_NS = T_DECODER_NS + T_WORDLINE_NS + T_BITLINE_NS;
    localparam real T_ACCESS_NS = T_SAE_NS + T_SENSE_NS + T_OUTPUT_NS;
    localparam real LONG_AGO_NS = -1.0e9;

    logic [3:0] words [0:63];
    logic [3:0] data;
    integer violations = 0;

    // Each read takes a new number, and a read still in flight drives Q only while its number is current, so a
    // change of PD or a later rise cancels it.
    integer read_number = 0;
    logic read_bad = 1'b0;
    logic read_seen = 1'b0;
    realtime rise_time = LONG_AGO_NS;
    realtime fall_time = LONG_AGO_NS;
    realtime address_time = LONG_AGO_NS;
    realtime pd_fall_time = 0.0;
    string instance_path;
    integer image_file;

    assign Q = data;

    // image and delays
    initial begin
        instance_path = $sformatf("%m");
        if (T_DECODER_NS < 0.0 || T_WORDLINE_NS < 0.0 || T_BITLINE_NS < 0.0 || T_SENSE_NS < 0.0 || T_OUTPUT_NS < 0.0)
            $fatal(1, "%s: the five block delays must be set, got %f %f %f %f %f ns", instance_path,
                   T_DECODER_NS, T_WORDLINE_NS, T_BITLINE_NS, T_SENSE_NS, T_OUTPUT_NS);

        image_file = $fopen(IMAGE, "r");
        if (image_file == 0)
            $fatal(1, "%s: image '%s' can't be opened", instance_path, IMAGE);
        $fclose(image_file);

        $readmemh(IMAGE, words);
        for (int address = 0; address < 64; address++)
            if ($isunknown(words[address]))
                $fatal(1, "%s: image '%s' has no valid word at address %0d", instance_path, IMAGE, address);
    end

    task automatic violation(input string kind);
        violations = violations + 1;
        read_bad = 1'b1;
        data = 'x;
        $display("%0.3f ns %s: warning: %s violation, Q unknown for this read", $realtime, instance_path, kind);
    endtask

    task automatic read_word(input integer number, input logic [5:0] address);
        #(T_SAE_NS);
        if (number == read_number)
            data = 'x;
        #(T_ACCESS_NS - T_SAE_NS);
        if (number == read_number)
            data = read_bad ? 4'bxxxx : words[address];
    endtask

    // Power-down is applied at time 0 as well, because a PD that starts high from an initializer raises no event.
    initial forever begin
        read_number = read_number + 1;
        read_bad = 1'b0;
        read_seen = 1'b0;
        if (PD === 1'b1) begin
            data = 4'b0000;
        end else if (PD === 1'b0) begin
            pd_fall_time = $realtime;
            // The macro's gated clock rises with PDB here, so a read starts with no address window.
            if (CLK === 1'b1)
                violation("PD falling while CLK high");
        end else begin
            data = 'x;
        end
        @(PD);
    end

    // clock
    always @(CLK) begin
        if (CLK === 1'b0)
            fall_time = $realtime;

        if (PD === 1'b0) begin
            if ($isunknown(CLK)) begin
                violation("CLK unknown");
            end else if (CLK === 1'b1) begin
                read_number = read_number + 1;
                read_bad = 1'b0;
                read_seen = 1'b1;
                rise_time = $realtime;
                if ($realtime - pd_fall_time < T_WAKE_NS)
                    violation("wake-up");
                if ($realtime - fall_time < T_LOW_MIN_NS)
                    violation("CLK low pulse");
                if ($realtime - address_time < T_SETUP_NS)
                    violation("setup");
                if ($isunknown(A))
                    violation("A unknown");
                fork
                    read_word(read_number, A);
                join_none
            end else if (read_seen && $realtime - rise_time < T_HIGH_MIN_NS) begin
                violation("CLK high pulse");
            end
        end
    end

    // address window
    always @(A) begin
        address_time = $realtime;
        if (PD === 1'b0 && read_seen) begin
            if ($realtime == rise_time)
                violation("setup");
            else if (CLK !== 1'b0 || $realtime - fall_time < T_HOLD_NS)
                violation("hold");
        end
    end

endmodule
