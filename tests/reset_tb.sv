`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 100.0;
    localparam real LSB_MV = 0.95;
    localparam real FINE_LSB_MV = LSB_MV / 16.0;
    localparam logic [5:0] NOMINAL = 6'd32;
    localparam int FINE_CENTRE = 48;
    localparam int FINE_TOP = 95;

    // cycles after the first rising CLK edge that follows the release of RST_N
    localparam int SEARCH_FIRST = 34;
    localparam int STEP_CYCLES = 16;
    localparam int STEPS = 6;
    localparam int FINE_FIRST = 130;
    localparam int FINE_CYCLES = 8;
    localparam int FINE_STEPS = 5;
    localparam int READY_CYCLE = 170;
    localparam int LAST_CHECKED = 172;
    localparam int LONGEST = 8000;

    // where reset is asserted
    localparam int HOLD = 0;
    localparam int COARSE = 1;
    localparam int FINE = 2;
    localparam int TRACK_HIGH = 3;
    localparam int TRACK_LOW = 4;
    localparam int TOGGLED = 5;
    localparam int CODE_STEP = 6;
    localparam int LIMIT_TOP = 7;
    localparam int LIMIT_BOTTOM = 8;
    localparam int EVENTS = 30;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic comp = 1'bx;
    logic track = 1'b0;
    logic [5:0] trim;
    logic [4:0] fine_seg;
    logic [14:0] fine_div;
    logic trim_half, az, latch, ready, track_limit, comp_on;

    real offset_mv = 0.0;
    int seed = 4711;
    int passed = 0;
    int failed = 0;
    int messages = 0;
    bit armed = 1'b0;
    realtime ready_rise = -1.0;

    mira_cal dut (
        .clk(clk), .rst_n(rst_n), .comp(comp), .track(track),
        .trim(trim), .trim_half(trim_half), .fine_seg(fine_seg), .fine_div(fine_div),
        .az(az), .latch(latch), .ready(ready), .track_limit(track_limit), .comp_on(comp_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Icarus 13 returns 1 from $isunknown on some known concatenations, so the
    // reduction is used instead
    function automatic bit any_unknown();
        return (^{trim, trim_half, fine_seg, fine_div, az, latch, ready, track_limit, comp_on}) === 1'bx;
    endfunction

    // fine code of the thermometer lines, or -1 when they are no thermometer code
    function automatic int fine_code();
        int segments = 0;
        int branches = 0;
        for (int line = 0; line < 5; line++)
            segments += int'(fine_seg[line] === 1'b1);
        for (int line = 0; line < 15; line++)
            branches += int'(fine_div[line] === 1'b1);
        if (fine_seg !== 5'((1 << segments) - 1) || fine_div !== 15'((1 << branches) - 1))
            return -1;
        return 16 * segments + branches;
    endfunction

    function automatic real vrefp_mv(input logic [5:0] code, input logic half, input int fine);
        return offset_mv + (real'(code) - real'(NOMINAL) + (half ? 0.5 : 0.0)) * LSB_MV
            + real'(fine - FINE_CENTRE) * FINE_LSB_MV;
    endfunction

    function automatic logic [5:0] ideal_code();
        logic [5:0] best = 6'd0;
        for (int code = 1; code < 64; code++)
            if (!(vrefp_mv(6'(code), 1'b0, FINE_CENTRE) > 0.0))
                best = 6'(code);
        return best;
    endfunction

    function automatic int ideal_fine(input logic [5:0] code);
        int best = 32;
        for (int fine = 33; fine < 64; fine++)
            if (!(vrefp_mv(code, 1'b1, fine) > 0.0))
                best = fine;
        return best;
    endfunction

    // comparator
    // the decision is valid only from shortly after LATCH rises to shortly after
    // it falls, so that a sample taken at any other time shows up as an unknown code
    always @(posedge latch) #5 comp = (vrefp_mv(trim, trim_half, fine_code()) > 0.0);
    always @(negedge latch) #5 comp = 1'bx;

    always @(posedge ready) ready_rise = $realtime;

    task automatic record(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (messages < 60) begin
                $display("FAIL at %0.3f ns: %s", $realtime, what);
                messages++;
            end
        end
    endtask

    function automatic string outputs();
        return $sformatf("trim %b half %b fine_seg %b fine_div %b az %b latch %b ready %b limit %b comp_on %b",
                         trim, trim_half, fine_seg, fine_div, az, latch, ready, track_limit, comp_on);
    endfunction

    // unknown outputs at any time once reset has been asserted
    always @(trim or trim_half or fine_seg or fine_div or az or latch or ready or track_limit or comp_on)
        if (armed) begin
            #0.001;
            if (any_unknown())
                record(1'b0, {"unknown output, ", outputs()});
        end

    task automatic check_reset_values(input string when);
        record(!any_unknown() && trim === NOMINAL && trim_half === 1'b0 && fine_code() == FINE_CENTRE
               && az === 1'b0 && latch === 1'b0 && ready === 1'b0 && track_limit === 1'b0
               && comp_on === 1'b0,
               {"outputs ", when, ", ", outputs()});
    endtask

    function automatic real since_edge();
        // rising CLK edges come at 50 ns + k * 100 ns
        real phase = $realtime - PERIOD / 2;
        return phase - PERIOD * $floor(phase / PERIOD);
    endfunction

    // assert RST_N, hold it low for a while and release it between two edges
    task automatic reset_pulse(input real low_ns);
        real wait_ns;

        rst_n = 1'b0;
        armed = 1'b1;
        #1.0;
        check_reset_values("1 ns after RST_N falls");

        wait_ns = low_ns - 1.0;
        while (wait_ns > 0.0) begin
            if (wait_ns > PERIOD) begin
                #(PERIOD);
                wait_ns -= PERIOD;
                check_reset_values("while RST_N is low");
            end else begin
                #(wait_ns);
                wait_ns = 0.0;
            end
        end

        // release clear of the rising edges, which are a reset recovery race
        while (since_edge() < 3.0 || since_edge() > PERIOD - 3.0)
            #(1.7);
        check_reset_values("just before RST_N rises");
        rst_n = 1'b1;
        #1.0;
        check_reset_values("1 ns after RST_N rises");
    endtask

    // TRACK as the flip-flops sampled it, one entry a rising edge after release
    bit sampled[0:LONGEST + 1];

    // a calibration and its tracking from the release of RST_N, checked cycle by
    // cycle against the sequence, until reset is asserted
    task automatic calibrate(input int kind, input int stop_at, input real into_cycle_ns);
        logic [5:0] decided = 6'd0;
        logic [4:0] fine_decided = 5'd0;
        logic [5:0] code, bit_mask;
        logic [4:0] fine_mask;
        logic expect_az, expect_latch, expect_on, above;
        realtime first;
        int stop, step, position, errors, fine, tally, rhythm, moves, target, limit_cycles;
        int az_pulses, latch_pulses, toggles;
        bit last_az, last_latch, active, moving;
        real drift_mv, search_mv, now_mv;
        logic [5:0] ideal;
        int ideal_fine_code;

        offset_mv = real'($dist_uniform(seed, -2800, 2800)) / 100.0;
        search_mv = offset_mv;
        ready_rise = -1.0;
        stop = stop_at;
        errors = 0;
        az_pulses = 0;
        latch_pulses = 0;
        last_az = 1'b0;
        last_latch = 1'b0;
        fine = FINE_CENTRE;
        tally = 0;
        rhythm = 0;
        active = 1'b0;
        above = 1'b0;
        moving = 1'b0;
        moves = 0;
        limit_cycles = 0;
        target = $dist_uniform(seed, 1, 3);
        toggles = 0;

        // drift of VREFP after READY, in millivolts a cycle: tracking follows at
        // most one fine step in 64 cycles, the limit events run away from it
        case (kind)
            LIMIT_TOP: drift_mv = -2.0 * FINE_LSB_MV / 64.0;
            LIMIT_BOTTOM: drift_mv = 2.0 * FINE_LSB_MV / 64.0;
            default: drift_mv = real'($dist_uniform(seed, -150, 150)) / 100.0 * FINE_LSB_MV / 64.0;
        endcase
        track = (kind == TRACK_HIGH || kind == CODE_STEP || kind == LIMIT_TOP || kind == LIMIT_BOTTOM)
            || (kind == TOGGLED && $dist_uniform(seed, 0, 1) == 1);

        @(posedge clk);
        first = $realtime;
        sampled[0] = track;
        for (int cycle = 0; cycle <= LONGEST; cycle++) begin
            if (cycle == stop) begin
                #(into_cycle_ns);
                record(errors == 0, $sformatf("cycle schedule until reset in cycle %0d", cycle));
                return;
            end
            #(PERIOD / 2);

            // expected state in the middle of the cycle
            code = (cycle < SEARCH_FIRST) ? NOMINAL : decided;
            expect_az = 1'b0;
            expect_latch = 1'b0;
            expect_on = cycle >= 2;
            if (cycle >= SEARCH_FIRST && cycle < FINE_FIRST) begin
                step = (cycle - SEARCH_FIRST) / STEP_CYCLES;
                position = (cycle - SEARCH_FIRST) % STEP_CYCLES;
                bit_mask = 6'b100000 >> step;
                code = decided | bit_mask;
                expect_az = position >= 6 && position <= 9;
                expect_latch = position == 12;
                if (position == 15) begin
                    if (!above)
                        decided = code;
                    code = decided;
                end
            end else if (cycle >= FINE_FIRST && cycle < READY_CYCLE) begin
                step = (cycle - FINE_FIRST) / FINE_CYCLES;
                position = (cycle - FINE_FIRST) % FINE_CYCLES;
                fine_mask = 5'b10000 >> step;
                fine = 32 + (fine_decided | fine_mask);
                expect_az = position <= 1;
                expect_latch = position == 4;
                if (position == 7) begin
                    if (!above)
                        fine_decided = fine_decided | fine_mask;
                    fine = 32 + fine_decided;
                end
            end else if (cycle >= READY_CYCLE) begin
                // TRACK through two flip-flops; the rhythm restarts whenever it rises
                moving = 1'b0;
                rhythm = (active && cycle > READY_CYCLE) ? (rhythm + 1) % STEP_CYCLES : 0;
                active = sampled[cycle - 2];
                if (!active) begin
                    tally = 0;
                end else if (rhythm == 15) begin
                    tally += above ? -1 : 1;
                    if (tally == 4 || tally == -4) begin
                        moving = (tally > 0) ? fine < FINE_TOP : fine > 0;
                        if (moving)
                            fine += tally / 4;
                        tally = 0;
                        moves += int'(moving);
                    end
                end
                expect_az = active && rhythm >= 6 && rhythm <= 9;
                expect_latch = active && rhythm == 12;
                expect_on = active;
            end

            if (any_unknown() || trim !== code || fine_code() != fine || az !== expect_az
                || latch !== expect_latch || trim_half !== (cycle >= FINE_FIRST)
                || ready !== (cycle >= READY_CYCLE) || comp_on !== expect_on
                || track_limit !== (cycle >= READY_CYCLE && (fine == 0 || fine == FINE_TOP))) begin
                if (errors == 0)
                    record(1'b0, $sformatf("cycle %0d after release: %s, expected trim %b fine %0d az %b latch %b on %b",
                                           cycle, outputs(), code, fine, expect_az, expect_latch, expect_on));
                errors++;
            end
            if (az && !last_az)
                az_pulses++;
            if (latch && !last_latch)
                latch_pulses++;
            last_az = az;
            last_latch = latch;

            // the bench comparator's decision at this LATCH
            if (expect_latch)
                above = vrefp_mv(code, cycle >= FINE_FIRST, fine) > 0.0;

            // reset between a decision that steps the fine code and that step, or in the step's cycle
            if (kind == CODE_STEP && stop < 0 && moves == target - 1 && expect_latch
                && (above ? tally == -3 && fine > 0 : tally == 3 && fine < FINE_TOP))
                stop = cycle + $dist_uniform(seed, 1, 3);

            // reset after the fine code has sat at its end for a while
            if (track_limit === 1'b1)
                limit_cycles++;
            if ((kind == LIMIT_TOP || kind == LIMIT_BOTTOM) && stop < 0 && limit_cycles == 100)
                stop = cycle + $dist_uniform(seed, 1, 200);

            if (cycle >= READY_CYCLE)
                offset_mv += drift_mv;

            // TRACK toggled at random, in the search and in tracking alike
            if (kind == TOGGLED && $dist_uniform(seed, 0, 39) == 0) begin
                track = !track;
                toggles++;
            end

            @(posedge clk);
            #0.001;
            sampled[cycle + 1] = track;

            if (cycle == LAST_CHECKED) begin
                // the ideal codes are those of the level before any drift
                now_mv = offset_mv;
                offset_mv = search_mv;
                ideal = ideal_code();
                ideal_fine_code = ideal_fine(ideal);
                offset_mv = now_mv;
                record(errors == 0, "cycle schedule of a full calibration");
                record(ready_rise - first == READY_CYCLE * PERIOD,
                       $sformatf("READY %0.1f ns after the first edge after release", ready_rise - first));
                record(az_pulses == STEPS + FINE_STEPS && latch_pulses == STEPS + FINE_STEPS,
                       $sformatf("%0d AZ and %0d LATCH pulses", az_pulses, latch_pulses));
                record(trim === ideal && trim_half === 1'b1 && fine_code() == ideal_fine_code,
                       $sformatf("final code %0d fine %0d, ideal %0d fine %0d (offset %0.2f mV)",
                                 trim, fine_code(), ideal, ideal_fine_code, search_mv));
                if (stop < 0 && kind < TRACK_HIGH)
                    return;
            end
        end
        record(1'b0, $sformatf("no reset within %0d cycles (kind %0d, %0d moves, %0d cycles at a limit)",
                               LONGEST, kind, moves, limit_cycles));
    endtask

    int kinds[EVENTS] = '{HOLD, TRACK_HIGH, COARSE, TRACK_LOW, FINE, CODE_STEP,
                          TOGGLED, LIMIT_TOP, HOLD, TRACK_HIGH, FINE, TOGGLED,
                          CODE_STEP, TRACK_LOW, COARSE, LIMIT_BOTTOM, TOGGLED, FINE,
                          TRACK_HIGH, CODE_STEP, HOLD, TOGGLED, TRACK_LOW, COARSE,
                          CODE_STEP, FINE, TRACK_HIGH, TOGGLED, LIMIT_TOP, TRACK_LOW};
    int stop;
    real into_cycle_ns, low_ns;

    initial begin
        // the state is unknown until the first assertion, between two edges
        #(23.4);
        reset_pulse(270.0);

        for (int event_index = 0; event_index < EVENTS; event_index++) begin
            case (kinds[event_index])
                HOLD: stop = $dist_uniform(seed, 0, SEARCH_FIRST - 1);
                COARSE: stop = $dist_uniform(seed, SEARCH_FIRST, FINE_FIRST - 1);
                FINE: stop = $dist_uniform(seed, FINE_FIRST, READY_CYCLE - 1);
                CODE_STEP, LIMIT_TOP, LIMIT_BOTTOM: stop = -1;
                default: stop = $dist_uniform(seed, LAST_CHECKED + 1, LAST_CHECKED + 600);
            endcase
            into_cycle_ns = real'($dist_uniform(seed, 200, 9800)) / 100.0;

            // short pulses that no rising edge sees, and pulses over several cycles
            if (event_index % 3 == 1)
                low_ns = real'($dist_uniform(seed, 500, 4000)) / 100.0;
            else
                low_ns = real'($dist_uniform(seed, 100, 600));

            calibrate(kinds[event_index], stop, into_cycle_ns);
            reset_pulse(low_ns);
        end
        track = 1'b0;
        calibrate(HOLD, -1, 0.0);

        $display("reset bench: %0d checks, %0d failures", passed + failed, failed);
        $finish;
    end

endmodule
