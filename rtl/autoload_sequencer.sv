// Power-up autoload of the agofloat macro.
//
// A rising edge of start wakes the macro for WAKE_CYCLES, then the 64 addresses are read in order and each word is
// passed on with its address for one cycle, after which done is raised and the macro powered down. start held high
// gives one load, and start already high at reset release gives none until it falls and rises again. Each read
// holds mem_clk low for PRECHARGE_CYCLES and high for SENSE_CYCLES, and mem_q is captured at the clock edge that
// ends the sense phase. The address comes from a falling-edge register in the middle of the precharge phase, so it
// is stable for half a clock period either side of every mem_clk edge.
`timescale 1ns / 1ps

module autoload_sequencer #(
    parameter int WAKE_CYCLES = 50,
    parameter int PRECHARGE_CYCLES = 1,
    parameter int SENSE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,

    output logic       mem_pd,
    output logic       mem_clk,
    output logic [5:0] mem_addr,
    input  logic [3:0] mem_q,

    output logic       load_valid,
    output logic [5:0] load_addr,
    output logic [3:0] load_data,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, WAKE, PRECHARGE, SENSE} state_t;

    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + PRECHARGE_CYCLES + SENSE_CYCLES + 1);
    localparam int LAUNCH_CYCLE = (PRECHARGE_CYCLES - 1) / 2;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [5:0] address;
    logic start_previous;
    logic start_rise;

    // start edge
    assign start_rise = start && !start_previous;

    // Reset to 1, so that the reset release changes no register whose change matters.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_previous <= 1'b1;
        else
            start_previous <= start;
    end

    // phase sequencing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            address <= '0;
            mem_pd <= 1'b1;
            mem_clk <= 1'b0;
            done <= 1'b0;
            load_valid <= 1'b0;
            load_addr <= '0;
            load_data <= '0;
        end else begin
            load_valid <= 1'b0;
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state <= WAKE;
                        count <= '0;
                        address <= '0;
                        mem_pd <= 1'b0;
                        done <= 1'b0;
                    end
                end

                WAKE: begin
                    if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
                        state <= PRECHARGE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                PRECHARGE: begin
                    if (count == COUNT_BITS'(PRECHARGE_CYCLES - 1)) begin
                        state <= SENSE;
                        count <= '0;
                        mem_clk <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SENSE: begin
                    if (count == COUNT_BITS'(SENSE_CYCLES - 1)) begin
                        mem_clk <= 1'b0;
                        count <= '0;
                        load_valid <= 1'b1;
                        load_addr <= address;
                        load_data <= mem_q;
                        if (address == 6'd63) begin
                            state <= IDLE;
                            mem_pd <= 1'b1;
                            done <= 1'b1;
                        end else begin
                            state <= PRECHARGE;
                            address <= address + 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // address launch on the falling edge inside the precharge phase
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mem_addr <= '0;
        end else if (state == PRECHARGE && count == COUNT_BITS'(LAUNCH_CYCLE)) begin
            mem_addr <= address;
        end
    end

endmodule
