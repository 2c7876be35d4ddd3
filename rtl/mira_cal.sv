`timescale 1ns / 1ps

module mira_cal #(
    parameter logic [5:0] NOMINAL_CODE = 6'd32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic        track,
    output logic [5:0]  trim,
    output logic        trim_half,
    output logic [4:0]  fine_seg,
    output logic [14:0] fine_div,
    output logic        az,
    output logic        latch,
    output logic        ready,
    output logic        track_limit,
    output logic        comp_on
);

    localparam int HOLD_CYCLES = 32;
    localparam int STEPS = 6;
    localparam int FINE_STEPS = 5;

    // coarse steps and tracking
    localparam int STEP_CYCLES = 16;
    localparam int AZ_FIRST = 6;
    localparam int AZ_LAST = 9;
    localparam int LATCH_CYCLE = 12;
    localparam int DECIDE_CYCLE = 15;

    // fine steps
    localparam int FINE_CYCLES = 8;
    localparam int FINE_AZ_LAST = 1;
    localparam int FINE_LATCH_CYCLE = 4;
    localparam int FINE_DECIDE_CYCLE = 7;

    // the fine search covers codes 32 to 63, its first trial being the centre
    localparam logic [6:0] FINE_CENTRE = 7'd48;
    localparam logic [1:0] FINE_BASE = 2'b01;
    localparam logic [6:0] FINE_TOP = 7'd95;

    // the tally holds -3 to 3, so a fourth decision the same way steps the fine code
    localparam logic signed [2:0] TALLY_MAX = 3'sd3;

    localparam logic [1:0] HOLD = 2'd0;
    localparam logic [1:0] COARSE = 2'd1;
    localparam logic [1:0] FINE = 2'd2;
    localparam logic [1:0] TRACKING = 2'd3;

    logic [1:0] reset_sync;
    logic       run_n;
    logic [1:0] comp_sync;
    logic [1:0] track_sync;
    logic       above;
    logic       track_on;

    logic [1:0] phase, phase_next;
    logic [5:0] count, count_next;
    logic [2:0] step, step_next;
    logic       active, active_next;
    logic [5:0] trial;
    logic [4:0] fine_trial;

    logic [6:0]        fine, fine_next;
    logic [4:0]        offset;
    logic signed [2:0] tally, tally_next;
    logic              decide;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // decision and enable synchronisers
    // the first flop samples COMP on the edge that ends LATCH, so the
    // comparator must hold its decision past that edge
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            comp_sync <= 2'b00;
            track_sync <= 2'b00;
        end else begin
            comp_sync <= {comp_sync[0], comp};
            track_sync <= {track_sync[0], track};
        end

    assign above = comp_sync[1];
    assign track_on = track_sync[1];

    // sequence
    always_comb begin
        phase_next = phase;
        count_next = count + 6'd1;
        step_next = step;
        active_next = 1'b0;

        case (phase)
            HOLD:
                // the reset state spans the second synchroniser cycle, so
                // the hold ends on the 32nd count rather than the 31st
                if (count == HOLD_CYCLES) begin
                    phase_next = COARSE;
                    count_next = 6'd0;
                    step_next = 3'd0;
                end
            COARSE:
                if (count == STEP_CYCLES - 1) begin
                    count_next = 6'd0;
                    if (step == STEPS - 1) begin
                        phase_next = FINE;
                        step_next = 3'd0;
                    end else begin
                        step_next = step + 3'd1;
                    end
                end
            FINE:
                if (count == FINE_CYCLES - 1) begin
                    count_next = 6'd0;
                    if (step == FINE_STEPS - 1) begin
                        phase_next = TRACKING;
                        active_next = track_on;
                    end else begin
                        step_next = step + 3'd1;
                    end
                end
            default:
                // the rhythm starts again at cycle 0 whenever TRACK rises
                if (track_on && active) begin
                    active_next = 1'b1;
                    count_next = (count == STEP_CYCLES - 1) ? 6'd0 : count + 6'd1;
                end else begin
                    active_next = track_on;
                    count_next = 6'd0;
                end
        endcase
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            phase <= HOLD;
            count <= 6'd0;
            step <= 3'd0;
            active <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            step <= step_next;
            active <= active_next;
        end

    assign trial = 6'b100000 >> step_next;
    assign fine_trial = 5'b10000 >> step_next;
    assign decide = active_next && count_next == DECIDE_CYCLE;

    assign offset = fine[4:0];

    // fine code and tracking count
    always_comb begin
        fine_next = fine;
        tally_next = tally;

        if (phase_next == FINE && count_next == 0)
            fine_next = {FINE_BASE, offset | fine_trial};
        else if (phase_next == FINE && count_next == FINE_DECIDE_CYCLE && above)
            fine_next = {FINE_BASE, offset & ~fine_trial};

        if (phase_next == TRACKING && !active_next) begin
            tally_next = 3'sd0;
        end else if (decide && above) begin
            if (tally == -TALLY_MAX) begin
                tally_next = 3'sd0;
                if (fine != 7'd0)
                    fine_next = fine - 7'd1;
            end else begin
                tally_next = tally - 3'sd1;
            end
        end else if (decide) begin
            if (tally == TALLY_MAX) begin
                tally_next = 3'sd0;
                if (fine != FINE_TOP)
                    fine_next = fine + 7'd1;
            end else begin
                tally_next = tally + 3'sd1;
            end
        end
    end

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            fine <= FINE_CENTRE;
            tally <= 3'sd0;
        end else begin
            fine <= fine_next;
            tally <= tally_next;
        end

    // registered outputs, decoded from the next state
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            trim <= NOMINAL_CODE;
            trim_half <= 1'b0;
            fine_seg <= 5'b00111;
            fine_div <= 15'd0;
            az <= 1'b0;
            latch <= 1'b0;
            ready <= 1'b0;
            track_limit <= 1'b0;
            comp_on <= 1'b0;
        end else begin
            if (phase_next == COARSE && count_next == 0)
                trim <= (phase == HOLD) ? trial : (trim | trial);
            else if (phase_next == COARSE && count_next == DECIDE_CYCLE && above)
                trim <= trim & ~trial;

            for (int line = 0; line < 5; line++)
                fine_seg[line] <= line < fine_next[6:4];
            for (int line = 0; line < 15; line++)
                fine_div[line] <= line < fine_next[3:0];

            trim_half <= (phase_next == FINE || phase_next == TRACKING);
            az <= (phase_next == COARSE || active_next) && count_next >= AZ_FIRST && count_next <= AZ_LAST
                || phase_next == FINE && count_next <= FINE_AZ_LAST;
            latch <= (phase_next == COARSE || active_next) && count_next == LATCH_CYCLE
                || phase_next == FINE && count_next == FINE_LATCH_CYCLE;
            ready <= (phase_next == TRACKING);
            track_limit <= (phase_next == TRACKING) && (fine_next == 7'd0 || fine_next == FINE_TOP);
            comp_on <= (phase_next != TRACKING) || active_next;
        end

endmodule
