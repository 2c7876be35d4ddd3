`timescale 1ns / 1ps

module mira_cal #(
    parameter logic [5:0] NOMINAL_CODE = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       trim_half,
    output logic       az,
    output logic       latch,
    output logic       ready
);

    localparam int HOLD_CYCLES = 32;
    localparam int STEP_CYCLES = 16;
    localparam int WAIT_CYCLES = 16;
    localparam int STEPS = 6;

    localparam int AZ_FIRST = 6;
    localparam int AZ_LAST = 9;
    localparam int LATCH_CYCLE = 12;
    localparam int DECIDE_CYCLE = 15;

    localparam logic [1:0] HOLD = 2'd0;
    localparam logic [1:0] SEARCH = 2'd1;
    localparam logic [1:0] WAIT = 2'd2;
    localparam logic [1:0] DONE = 2'd3;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [1:0] comp_sync;

    logic [1:0] phase, phase_next;
    logic [5:0] count, count_next;
    logic [2:0] step, step_next;
    logic [5:0] trial;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // decision synchroniser
    // the first flop samples COMP on the edge that ends LATCH, so the
    // comparator must hold its decision past that edge
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            comp_sync <= 2'b00;
        else
            comp_sync <= {comp_sync[0], comp};

    // sequence
    always_comb begin
        phase_next = phase;
        count_next = count + 6'd1;
        step_next = step;

        case (phase)
            HOLD:
                // the reset state spans the second synchroniser cycle, so
                // the hold ends on the 32nd count rather than the 31st
                if (count == HOLD_CYCLES) begin
                    phase_next = SEARCH;
                    count_next = 6'd0;
                    step_next = 3'd0;
                end
            SEARCH:
                if (count == STEP_CYCLES - 1) begin
                    count_next = 6'd0;
                    if (step == STEPS - 1)
                        phase_next = WAIT;
                    else
                        step_next = step + 3'd1;
                end
            WAIT:
                if (count == WAIT_CYCLES - 1) begin
                    phase_next = DONE;
                    count_next = 6'd0;
                end
            default:
                count_next = count;
        endcase
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            phase <= HOLD;
            count <= 6'd0;
            step <= 3'd0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            step <= step_next;
        end

    assign trial = 6'b100000 >> step_next;

    // registered outputs, decoded from the next state
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            trim <= NOMINAL_CODE;
            trim_half <= 1'b0;
            az <= 1'b0;
            latch <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (phase_next == SEARCH && count_next == 0)
                trim <= (phase == HOLD) ? trial : (trim | trial);
            else if (phase_next == SEARCH && count_next == DECIDE_CYCLE && comp_sync[1])
                trim <= trim & ~trial;

            trim_half <= (phase_next == WAIT || phase_next == DONE);
            az <= (phase_next == SEARCH && count_next >= AZ_FIRST && count_next <= AZ_LAST);
            latch <= (phase_next == SEARCH && count_next == LATCH_CYCLE);
            ready <= (phase_next == DONE);
        end

endmodule
