`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 100.0;
    localparam real LSB_MV = 0.95;
    localparam logic [5:0] NOMINAL = 6'd32;

    // cycles after the first rising CLK edge that follows the release of RST_N
    localparam int SEARCH_FIRST = 34;
    localparam int STEP_CYCLES = 16;
    localparam int STEPS = 6;
    localparam int HALF_FIRST = 130;
    localparam int READY_CYCLES = 146;
    localparam int LAST_CHECKED = 148;

    localparam int HOLD = 0;
    localparam int SEARCH = 1;
    localparam int AFTER_READY = 2;
    localparam int EVENTS = 18;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic comp = 1'bx;
    logic [5:0] trim;
    logic trim_half, az, latch, ready;

    real offset_mv = 0.0;
    int seed = 4711;
    int passed = 0;
    int failed = 0;
    int messages = 0;
    bit armed = 1'b0;
    realtime ready_rise = -1.0;

    mira_cal dut (
        .clk(clk), .rst_n(rst_n), .comp(comp),
        .trim(trim), .trim_half(trim_half), .az(az), .latch(latch), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic real vrefp_mv(input logic [5:0] code, input logic half);
        return offset_mv + (real'(code) - real'(NOMINAL) + (half ? 0.5 : 0.0)) * LSB_MV;
    endfunction

    function automatic logic [5:0] ideal_code();
        logic [5:0] best = 6'd0;
        for (int code = 1; code < 64; code++)
            if (!(vrefp_mv(6'(code), 1'b0) > 0.0))
                best = 6'(code);
        return best;
    endfunction

    // comparator
    // the decision is valid only from shortly after LATCH rises to shortly after
    // it falls, so that a sample taken at any other time shows up as an unknown code
    always @(posedge latch) #5 comp = (vrefp_mv(trim, trim_half) > 0.0);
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

    // Icarus 13 returns 1 from $isunknown on some known concatenations, so the
    // reduction is used instead
    function automatic bit any_unknown();
        return (^{trim, trim_half, az, latch, ready}) === 1'bx;
    endfunction

    function automatic string outputs();
        return $sformatf("trim %b half %b az %b latch %b ready %b", trim, trim_half, az, latch, ready);
    endfunction

    // unknown outputs at any time once reset has been asserted
    always @(trim or trim_half or az or latch or ready)
        if (armed) begin
            #0.001;
            if (any_unknown())
                record(1'b0, {"unknown output, ", outputs()});
        end

    task automatic check_reset_values(input string when);
        record(!any_unknown() && trim === NOMINAL && trim_half === 1'b0 && az === 1'b0
               && latch === 1'b0 && ready === 1'b0,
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

    // a calibration from the release of RST_N, checked cycle by cycle, until
    // reset is asserted in cycle stop (or stop < 0: until the check is complete)
    task automatic calibrate(input int stop, input real into_cycle_ns);
        logic [5:0] decided = 6'd0;
        logic [5:0] code, bit_mask;
        logic expect_az, expect_latch;
        realtime first;
        int step, position, errors;
        int az_pulses, latch_pulses;
        bit last_az, last_latch;

        offset_mv = real'($dist_uniform(seed, -2800, 2800)) / 100.0;
        ready_rise = -1.0;
        errors = 0;
        az_pulses = 0;
        latch_pulses = 0;
        last_az = 1'b0;
        last_latch = 1'b0;

        @(posedge clk);
        first = $realtime;
        for (int cycle = 0; ; cycle++) begin
            if (cycle == stop) begin
                #(into_cycle_ns);
                return;
            end
            #(PERIOD / 2);

            // expected state in the middle of the cycle
            code = (cycle < SEARCH_FIRST) ? NOMINAL : decided;
            expect_az = 1'b0;
            expect_latch = 1'b0;
            if (cycle >= SEARCH_FIRST && cycle < HALF_FIRST) begin
                step = (cycle - SEARCH_FIRST) / STEP_CYCLES;
                position = (cycle - SEARCH_FIRST) % STEP_CYCLES;
                bit_mask = 6'b100000 >> step;
                code = decided | bit_mask;
                expect_az = position >= 6 && position <= 9;
                expect_latch = position == 12;
                if (position == 15) begin
                    if (!(vrefp_mv(code, 1'b0) > 0.0))
                        decided = code;
                    code = decided;
                end
            end

            if (any_unknown() || trim !== code || az !== expect_az || latch !== expect_latch
                || trim_half !== (cycle >= HALF_FIRST) || ready !== (cycle >= READY_CYCLES)) begin
                if (errors == 0)
                    record(1'b0, $sformatf("cycle %0d after release: %s, expected trim %b az %b latch %b half %b ready %b",
                                           cycle, outputs(), code, expect_az, expect_latch,
                                           cycle >= HALF_FIRST, cycle >= READY_CYCLES));
                errors++;
            end
            if (az && !last_az)
                az_pulses++;
            if (latch && !last_latch)
                latch_pulses++;
            last_az = az;
            last_latch = latch;

            @(posedge clk);
            #0.001;

            if (cycle == LAST_CHECKED) begin
                record(errors == 0, "cycle schedule of a full calibration");
                record(ready_rise - first == READY_CYCLES * PERIOD,
                       $sformatf("READY %0.1f ns after the first edge after release", ready_rise - first));
                record(az_pulses == STEPS && latch_pulses == STEPS,
                       $sformatf("%0d AZ and %0d LATCH pulses", az_pulses, latch_pulses));
                record(trim === ideal_code() && trim_half === 1'b1,
                       $sformatf("final code %0d, ideal %0d (offset %0.2f mV)", trim, ideal_code(), offset_mv));
                if (stop < 0)
                    return;
            end
        end
    endtask

    int kinds[EVENTS] = '{HOLD, AFTER_READY, SEARCH, AFTER_READY, AFTER_READY, HOLD,
                          SEARCH, AFTER_READY, HOLD, AFTER_READY, SEARCH, AFTER_READY,
                          AFTER_READY, SEARCH, HOLD, AFTER_READY, SEARCH, AFTER_READY};
    int stop;
    real into_cycle_ns, low_ns;

    initial begin
        // the state is unknown until the first assertion, between two edges
        #(23.4);
        reset_pulse(270.0);

        for (int event_index = 0; event_index < EVENTS; event_index++) begin
            case (kinds[event_index])
                HOLD: stop = $dist_uniform(seed, 0, SEARCH_FIRST - 1);
                SEARCH: stop = $dist_uniform(seed, SEARCH_FIRST, HALF_FIRST - 1);
                default: stop = $dist_uniform(seed, LAST_CHECKED + 1, LAST_CHECKED + 40);
            endcase
            into_cycle_ns = real'($dist_uniform(seed, 200, 9800)) / 100.0;

            // short pulses that no rising edge sees, and pulses over several cycles
            if (event_index % 3 == 1)
                low_ns = real'($dist_uniform(seed, 500, 4000)) / 100.0;
            else
                low_ns = real'($dist_uniform(seed, 100, 600));

            calibrate(stop, into_cycle_ns);
            reset_pulse(low_ns);
        end
        calibrate(-1, 0.0);

        $display("reset bench: %0d checks, %0d failures", passed + failed, failed);
        $finish;
    end

endmodule
