`timescale 1ns / 1ps

module cal_tb;

    localparam real PERIOD = 100.0;
    localparam real LSB_MV = 1.1;
    localparam logic [5:0] NOMINAL = 6'd32;
    localparam logic [5:0] OTHER_NOMINAL = 6'd27;

    // READY rises exactly 170 clock periods after the first rising CLK edge
    // that follows the release of RST_N (2 synchroniser cycles, 32 hold
    // cycles, 6 coarse steps of 16 cycles and 5 fine steps of 8 cycles)
    localparam int READY_CYCLES = 170;
    localparam int SEARCH_FIRST = 35;
    localparam int FINE_FIRST = 131;
    localparam int STEP_CYCLES = 16;
    localparam int FINE_CYCLES = 8;
    localparam int STEPS = 6;
    localparam int FINE_STEPS = 5;
    localparam int CHECK_CYCLES = 184;
    localparam int FINE_CENTRE = 48;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp = 1'bx;
    logic track = 1'b0;
    logic [5:0] trim, other_trim;
    logic [4:0] fine_seg, other_seg;
    logic [14:0] fine_div, other_div;
    logic trim_half, az, latch, ready, track_limit, comp_on;
    logic other_half, other_az, other_latch, other_ready, other_limit, other_on;

    real offset_mv = 0.0;
    int passed = 0;
    int failed = 0;
    int messages = 0;

    mira_cal dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .track(track),
        .trim(trim), .trim_half(trim_half), .fine_seg(fine_seg), .fine_div(fine_div),
        .az(az), .latch(latch), .ready(ready), .track_limit(track_limit), .comp_on(comp_on)
    );

    mira_cal #(.NOMINAL_CODE(OTHER_NOMINAL)) other (
        .clk(clk), .rst_n(rst_n), .comp(comp), .track(track),
        .trim(other_trim), .trim_half(other_half), .fine_seg(other_seg), .fine_div(other_div),
        .az(other_az), .latch(other_latch), .ready(other_ready), .track_limit(other_limit),
        .comp_on(other_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic real vrefp_mv(input logic [5:0] code, input logic half, input int fine);
        return offset_mv + (real'(code) + (half ? 0.5 : 0.0) + real'(fine - FINE_CENTRE) / 16.0) * LSB_MV;
    endfunction

    function automatic logic [5:0] ideal_code();
        logic [5:0] best = 6'd0;
        for (int code = 0; code < 64; code++)
            if (!(vrefp_mv(6'(code), 1'b0, FINE_CENTRE) > 0.0))
                best = 6'(code);
        return best;
    endfunction

    // fine code read from the thermometer lines, or -1 when they are not a thermometer code
    function automatic int fine_code(input logic [4:0] segments, input logic [14:0] branches);
        int ones = 0;
        int count = 0;
        for (int line = 0; line < 5; line++)
            ones += int'(segments[line]);
        for (int line = 0; line < 15; line++)
            count += int'(branches[line]);
        if (any_unknown({segments, branches}) || segments !== 5'((1 << ones) - 1)
            || branches !== 15'((1 << count) - 1))
            return -1;
        return 16 * ones + count;
    endfunction

    // comparator model
    // the decision is driven only from shortly after LATCH rises to shortly
    // after it falls, and is unknown elsewhere, so that a sample taken at
    // the wrong time shows up as an unknown code
    always @(posedge latch) begin
        #5 comp = (vrefp_mv(trim, trim_half, fine_code(fine_seg, fine_div)) > 0.0);
    end

    always @(negedge latch) begin
        #5 comp = 1'bx;
    end

    // edge timing
    realtime first_edge = 0.0;
    realtime ready_rise = -1.0;
    realtime az_fall = 0.0;
    real shortest_gap = 1.0e9;
    int az_pulses = 0;
    int latch_pulses = 0;

    always @(posedge ready) ready_rise = $realtime;

    always @(negedge az) begin
        az_fall = $realtime;
        az_pulses++;
    end

    always @(posedge latch) begin
        if ($realtime - az_fall < shortest_gap)
            shortest_gap = $realtime - az_fall;
        latch_pulses++;
    end

    task automatic record(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (messages < 40) begin
                $display("FAIL %s (offset %0.3f mV)", what, offset_mv);
                messages++;
            end
        end
    endtask

    // Icarus 13 returns 1 from $isunknown on some known concatenations, so
    // the reduction is used instead
    function automatic bit any_unknown(input logic [31:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic bit outputs_at_reset();
        return !any_unknown({trim, trim_half, az, latch, ready, track_limit, comp_on, other_trim})
            && trim == NOMINAL && other_trim == OTHER_NOMINAL
            && fine_code(fine_seg, fine_div) == FINE_CENTRE
            && !trim_half && !az && !latch && !ready && !track_limit && !comp_on;
    endfunction

    task automatic reset_dut();
        #(13.7);
        rst_n = 1'b0;
        #(1.0);
        record(outputs_at_reset(), "outputs at reset values while RST_N is low");
        repeat (3) @(posedge clk);
        #(27.3);
        record(outputs_at_reset(), "outputs held while RST_N is low and CLK runs");
    endtask

    // one full calibration with the per-cycle schedule check
    task automatic calibrate(output logic [5:0] result);
        logic [5:0] decided = 6'd0;
        logic [5:0] bit_mask;
        logic [5:0] code;
        logic [4:0] fine_decided = 5'd0;
        logic [4:0] fine_mask;
        int fine;
        logic expect_az, expect_latch, expect_half, expect_ready, expect_on;
        int errors = 0;
        int step, cycle, rhythm, pulses;

        reset_dut();
        ready_rise = -1.0;
        shortest_gap = 1.0e9;
        az_pulses = 0;
        latch_pulses = 0;

        rst_n = 1'b1;
        @(posedge clk);
        first_edge = $realtime;

        for (int k = 1; k <= CHECK_CYCLES; k++) begin
            #(PERIOD / 2);
            code = NOMINAL;
            fine = FINE_CENTRE;
            expect_az = 1'b0;
            expect_latch = 1'b0;
            expect_half = (k >= FINE_FIRST);
            expect_ready = (k > READY_CYCLES);
            expect_on = (k > 2);

            if (k >= SEARCH_FIRST && k < FINE_FIRST) begin
                step = (k - SEARCH_FIRST) / STEP_CYCLES;
                cycle = (k - SEARCH_FIRST) % STEP_CYCLES;
                bit_mask = 6'b100000 >> step;
                code = decided | bit_mask;
                expect_az = (cycle >= 6 && cycle <= 9);
                expect_latch = (cycle == 12);
                if (cycle == 15) begin
                    if (!(vrefp_mv(code, 1'b0, FINE_CENTRE) > 0.0))
                        decided = code;
                    code = decided;
                end
            end else if (k >= FINE_FIRST) begin
                code = decided;
                fine = 32 + fine_decided;
            end

            // fine steps, then the tracking rhythm from READY while TRACK is high
            if (k >= FINE_FIRST && !expect_ready) begin
                step = (k - FINE_FIRST) / FINE_CYCLES;
                cycle = (k - FINE_FIRST) % FINE_CYCLES;
                fine_mask = 5'b10000 >> step;
                fine = 32 + (fine_decided | fine_mask);
                expect_az = (cycle <= 1);
                expect_latch = (cycle == 4);
                if (cycle == 7) begin
                    if (!(vrefp_mv(code, 1'b1, fine) > 0.0))
                        fine_decided = fine_decided | fine_mask;
                    fine = 32 + fine_decided;
                end
            end else if (expect_ready) begin
                rhythm = k - READY_CYCLES - 1;
                expect_az = track && rhythm >= 6 && rhythm <= 9;
                expect_latch = track && rhythm == 12;
                expect_on = track;
            end

            if (any_unknown({trim, trim_half, fine_seg, fine_div, az, latch, ready, track_limit, comp_on})
                || trim !== code || fine_code(fine_seg, fine_div) != fine
                || az !== expect_az || latch !== expect_latch || trim_half !== expect_half
                || ready !== expect_ready || track_limit !== 1'b0 || comp_on !== expect_on) begin
                if (errors == 0 && messages < 40)
                    $display("cycle %0d: trim %b fine %0d az %b latch %b half %b ready %b limit %b on %b, expected %b %0d %b %b %b %b 0 %b",
                             k, trim, fine_code(fine_seg, fine_div), az, latch, trim_half, ready,
                             track_limit, comp_on, code, fine, expect_az, expect_latch, expect_half,
                             expect_ready, expect_on);
                errors++;
            end

            if (k >= SEARCH_FIRST && other_trim !== trim)
                errors++;
            if (k < SEARCH_FIRST && other_trim !== OTHER_NOMINAL)
                errors++;
            if ({other_half, other_seg, other_div, other_az, other_latch, other_ready, other_limit, other_on}
                !== {trim_half, fine_seg, fine_div, az, latch, ready, track_limit, comp_on})
                errors++;

            @(posedge clk);
        end

        pulses = STEPS + FINE_STEPS + int'(track);
        record(errors == 0, "cycle schedule");
        record(ready_rise - first_edge == READY_CYCLES * PERIOD,
               $sformatf("READY %0.1f ns after the first edge", ready_rise - first_edge));
        record(shortest_gap >= 2 * PERIOD,
               $sformatf("AZ falls %0.1f ns before LATCH rises", shortest_gap));
        record(az_pulses == pulses && latch_pulses == pulses,
               $sformatf("%0d AZ and %0d LATCH pulses", az_pulses, latch_pulses));
        result = trim;
    endtask

    logic [5:0] result;
    real error_lsb;

    initial begin
        // RST_N is low from time zero without an edge, so the first rising
        // CLK edge is what loads the reset values
        @(posedge clk);
        #(1.0);
        record(outputs_at_reset(), "defined outputs after the first CLK edge in reset");

        // final code over the trim range and beyond both ends
        for (int i = 0; i <= 100; i++) begin
            offset_mv = (2.3 - 0.69 * i) * LSB_MV;
            track = 1'(i % 2);
            calibrate(result);
            record(result === ideal_code(),
                   $sformatf("final code %0d, ideal %0d", result, ideal_code()));
        end

        // residual across one LSB, around the carry and low in the range, before
        // and after the fine search
        for (int base = 12; base <= 31; base += 19) begin
            for (int tenth = 0; tenth <= 10; tenth++) begin
                offset_mv = -(real'(base) + 0.1 * tenth) * LSB_MV;
                track = 1'(tenth % 2);
                calibrate(result);
                error_lsb = vrefp_mv(result, 1'b0, FINE_CENTRE) / LSB_MV;
                record(error_lsb > -1.0 - 1e-9 && error_lsb <= 1e-9,
                       $sformatf("error before TRIM_HALF %0.3f LSB", error_lsb));
                error_lsb = vrefp_mv(result, trim_half, fine_code(fine_seg, fine_div)) / LSB_MV;
                record(trim_half === 1'b1 && error_lsb > -1.0 / 16.0 - 1e-9 && error_lsb <= 1e-9,
                       $sformatf("error after the fine search %0.4f LSB", error_lsb));
            end
        end

        // reset asserted in the middle of a step
        offset_mv = -20.45 * LSB_MV;
        track = 1'b1;
        #(13.7);
        rst_n = 1'b0;
        #(31.0);
        rst_n = 1'b1;
        repeat (SEARCH_FIRST + 2 * STEP_CYCLES + 7) @(posedge clk);
        #(37.9);
        record(az === 1'b1, "AZ high before the mid-step reset");
        rst_n = 1'b0;
        #(1.0);
        record(outputs_at_reset(), "asynchronous reset in the middle of a step");
        calibrate(result);
        record(result === ideal_code(), "final code after a mid-step reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
