// ============================================================================
// seq_tb.sv  Self-checking testbench of the self-test sequencer
// ============================================================================

`timescale 1ns / 1ps

// Counting convention: every SAT edge of the channel model falls 25 ns after a
// rising CLK edge (mid-cycle), so a SAT pulse of N clock periods is high at
// exactly N rising edges, and N is the count that the sequencer must latch.

module seq_tb;

    localparam real CLOCK_PERIOD_NS = 50.0;
    localparam int  WAIT_CYCLES     = 2 ** 20;
    localparam int  STEP_TIMEOUT    = 64;
    localparam int  TIME_LIMIT      = 12 * WAIT_CYCLES + 100_000;

    logic       clk    = 1'b0;
    logic       rstn   = 1'b0;
    logic       start  = 1'b0;
    logic [9:0] win_lo = 10'd34;
    logic [9:0] win_hi = 10'd38;
    logic       sat;
    logic       pass;
    logic       done;
    logic       test_drv;

    seq dut (
        .clk      (clk),
        .rstn     (rstn),
        .start    (start),
        .win_lo   (win_lo),
        .win_hi   (win_hi),
        .sat      (sat),
        .pass     (pass),
        .done     (done),
        .test_drv (test_drv)
    );

    channel_model channel (
        .test_drv (test_drv),
        .sat      (sat)
    );

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    // ========================================================================
    // Bookkeeping
    // ========================================================================
    int unsigned cycle       = 0;
    int unsigned steps       = 0;
    int unsigned step_cycle  = 0;
    int unsigned fall_cycle  = 0;
    int unsigned done_cycle  = 0;
    int unsigned sat_cycle   = 0;
    bit          sat_seen    = 1'b0;
    bit          fall_valid  = 1'b0;
    int          checks      = 0;
    int          failures    = 0;

    // First rising edge with SAT high in each test
    always @(posedge clk) begin
        cycle = cycle + 1;
        if (sat === 1'b1 && !sat_seen) begin
            sat_seen  = 1'b1;
            sat_cycle = cycle;
        end
    end

    function automatic void check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL at %0d ns (cycle %0d): %s", $time, cycle, what);
        end
    endfunction

    // Every step must follow the previous return by the whole wait. A return
    // forced by the reset does not count, because the reset overrides the wait.
    always @(posedge test_drv) begin
        steps      = steps + 1;
        step_cycle = cycle;
        sat_seen   = 1'b0;
        if (fall_valid)
            check(cycle - fall_cycle >= WAIT_CYCLES,
                  $sformatf("TEST_DRV rose %0d cycles after it fell, under the wait of %0d",
                            cycle - fall_cycle, WAIT_CYCLES));
    end

    always @(negedge test_drv) begin
        fall_cycle = cycle;
        fall_valid = rstn;
    end

    always @(negedge rstn) fall_valid = 1'b0;

    always @(posedge done) done_cycle = cycle;

    // ========================================================================
    // Stimulus helpers
    // ========================================================================

    // Returns just after the falling clock edge that precedes rising edge number target
    task automatic before_edge(input int unsigned target);
        while (cycle < target - 1) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start();
        start = 1'b1;
        cycles(4);
        start = 1'b0;
    endtask

    // Step voltage that gives a SAT pulse of exactly `count` clock periods
    task automatic place_count(input int count);
        channel.step_v = (count * CLOCK_PERIOD_NS - channel.stop_delay_ns)
                         * channel.reset_current_ua * 1.0e-3 / channel.test_capacitance_pf;
    endtask

    task automatic check_outputs(input logic expected_pass, input logic expected_done,
                                 input logic expected_drive, input string what);
        check(pass === expected_pass && done === expected_done && test_drv === expected_drive,
              $sformatf("%s: pass, done and test_drv %b%b%b, expected %b%b%b", what,
                        pass, done, test_drv, expected_pass, expected_done, expected_drive));
    endtask

    // Start a test and check that TEST_DRV rises with pass and done cleared
    task automatic begin_test(input string name);
        int unsigned steps_at_start;
        int          waited;
        steps_at_start = steps;
        waited = 0;
        start  = 1'b1;
        while (steps == steps_at_start && waited < 6) begin
            @(negedge clk);
            waited = waited + 1;
        end
        check(steps == steps_at_start + 1, {name, ": start accepted, TEST_DRV raised"});
        check_outputs(1'b0, 1'b0, 1'b1, {name, ": outputs at the step"});
        cycles(2);
        start = 1'b0;
    endtask

    // Wait for DONE, then check the latched result and the count
    task automatic end_test(input string name, input logic expected_pass, input int expected_count,
                            input int limit);
        int waited;
        waited = 0;
        while (done !== 1'b1 && waited < limit) begin
            @(negedge clk);
            waited = waited + 1;
        end
        check(done === 1'b1, $sformatf("%s: DONE within %0d cycles", name, limit));
        check_outputs(expected_pass, 1'b1, 1'b0, {name, ": result"});
        check(dut.count == expected_count,
              $sformatf("%s: count %0d, expected %0d", name, dut.count, expected_count));
    endtask

    task automatic run_test(input string name, input int count, input logic expected_pass);
        place_count(count);
        begin_test(name);
        end_test(name, expected_pass, count, count + 20);
    endtask

    // Wait until the sequencer is back in idle after the last return
    task automatic finish_wait(input string name, input logic held_pass);
        before_edge(fall_cycle + WAIT_CYCLES + 2);
        check_outputs(held_pass, 1'b1, 1'b0, {name, ": result held through the wait"});
    endtask

    // Reset at a mid-cycle instant, with the outputs checked before the next clock edge
    task automatic reset_pulse(input string name, input string state);
        check(dut.state.name() == state,
              $sformatf("%s: sequencer in %s at the reset, found %s", name, state,
                        dut.state.name()));
        #7;
        rstn = 1'b0;
        #1;
        check_outputs(1'b0, 1'b0, 1'b0, {name, ": outputs at once"});
        cycles(3);
        check_outputs(1'b0, 1'b0, 1'b0, {name, ": outputs during the reset"});
        rstn = 1'b1;
        cycles(4);
        check_outputs(1'b0, 1'b0, 1'b0, {name, ": outputs after the release"});
        check(dut.state.name() == "IDLE", {name, ": sequencer idle after the release"});
    endtask

    // ========================================================================
    // Test sequence
    // ========================================================================
    initial begin
        int unsigned trips_before;
        int unsigned steps_before;

        // Power-on reset
        cycles(3);
        check_outputs(1'b0, 1'b0, 1'b0, "power-on reset");
        rstn = 1'b1;
        cycles(4);

        // Count one below the lower edge
        run_test("count win_lo-1", 33, 1'b0);

        // Starts during the wait are ignored and not remembered
        steps_before = steps;
        before_edge(fall_cycle + WAIT_CYCLES / 2);
        pulse_start();
        cycles(8);
        check(steps == steps_before, "start in the middle of the wait ignored");
        check_outputs(1'b0, 1'b1, 1'b0, "outputs after a start in the wait");

        before_edge(fall_cycle + WAIT_CYCLES - 8);
        start = 1'b1;
        before_edge(fall_cycle + WAIT_CYCLES + 20);
        check(steps == steps_before, "start raised before the end of the wait ignored");
        start = 1'b0;
        cycles(4);
        check(steps == steps_before, "start held across the end of the wait not remembered");
        check_outputs(1'b0, 1'b1, 1'b0, "result held across the end of the wait");

        // Lower edge, with a start during the count ignored
        place_count(34);
        begin_test("count win_lo");
        cycles(10);
        steps_before = steps;
        check(dut.state.name() == "COUNT", "count win_lo: counting at the second start");
        pulse_start();
        end_test("count win_lo", 1'b1, 34, 40);
        check(steps == steps_before, "start during the count ignored");
        finish_wait("count win_lo", 1'b1);

        // Reset in idle
        cycles(10);
        reset_pulse("reset in idle", "IDLE");

        // Upper edge
        run_test("count win_hi", 38, 1'b1);
        finish_wait("count win_hi", 1'b1);

        // One above the upper edge. The window is moved onto the count while
        // SAT is high, and the sequencer must judge against the new window.
        win_lo = 10'd30;
        win_hi = 10'd50;
        place_count(39);
        begin_test("count win_hi+1");
        cycles(20);
        win_lo = 10'd34;
        win_hi = 10'd38;
        end_test("count win_hi+1", 1'b0, 39, 40);
        finish_wait("count win_hi+1", 1'b0);

        // One-count window
        win_lo = 10'd36;
        win_hi = 10'd36;
        run_test("one-count window, count equal", 36, 1'b1);

        // Reset late in the wait, once the channel has settled
        before_edge(fall_cycle + WAIT_CYCLES - 2000);
        reset_pulse("reset in the wait", "RETURN");

        run_test("one-count window, count above", 37, 1'b0);
        finish_wait("one-count window, count above", 1'b0);
        run_test("one-count window, count below", 35, 1'b0);
        finish_wait("one-count window, count below", 1'b0);

        // SAT later than the time-out: the test fails with no count, and the
        // late pulse is ignored
        win_lo = 10'd0;
        win_hi = 10'd1023;
        place_count(34);
        channel.trip_delay_ns = (STEP_TIMEOUT + 6) * CLOCK_PERIOD_NS + 25.0;
        begin_test("sat time-out");
        cycles(20);
        check(dut.state.name() == "STEP", "sat time-out: waiting for SAT at the second start");
        steps_before = steps;
        pulse_start();
        end_test("sat time-out", 1'b0, 0, STEP_TIMEOUT + 4);
        check(done_cycle - step_cycle == STEP_TIMEOUT,
              $sformatf("sat time-out: DONE %0d cycles after the step, expected %0d",
                        done_cycle - step_cycle, STEP_TIMEOUT));
        check(steps == steps_before, "start during the step ignored");
        wait (sat === 1'b1);
        wait (sat === 1'b0);
        cycles(4);
        check_outputs(1'b0, 1'b1, 1'b0, "sat time-out: late SAT pulse ignored");
        check(dut.count == 0, "sat time-out: count still 0 after the late SAT pulse");
        channel.trip_delay_ns = 25.0;
        finish_wait("sat time-out", 1'b0);

        // SAT held past a full count
        channel.reset_current_ua = 0.06;
        channel.step_v           = 3.3;
        begin_test("saturated count");
        end_test("saturated count", 1'b0, 1023, 1100);
        check(done_cycle - sat_cycle == 1022 + 2,
              $sformatf("saturated count: DONE %0d cycles after the first SAT sample, expected 1022 + 2",
                        done_cycle - sat_cycle));
        check(sat === 1'b1, "saturated count: test ended while SAT is still high");
        wait (sat === 1'b0);
        cycles(4);
        check_outputs(1'b0, 1'b1, 1'b0, "saturated count: end of SAT ignored");
        channel.reset_current_ua = 2.0;
        finish_wait("saturated count", 1'b0);

        // Reset during a long count, then during the step of a start that comes
        // too early for the channel, which then does not trip
        win_lo = 10'd34;
        win_hi = 10'd38;
        channel.reset_current_ua = 0.34;
        place_count(200);
        begin_test("reset in count");
        cycles(100);
        reset_pulse("reset in count", "COUNT");
        wait (sat === 1'b0);
        cycles(4);
        channel.reset_current_ua = 2.0;
        place_count(34);
        trips_before = channel.trips;
        begin_test("reset in step");
        cycles(20);
        reset_pulse("reset in step", "STEP");
        check(channel.trips == trips_before, "channel model: no trip for a start before the baseline is back");

        // Normal test once the channel has settled
        cycles(WAIT_CYCLES);
        run_test("count win_lo after the resets", 34, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // ========================================================================
    // Time limit
    // ========================================================================
    initial begin
        #(TIME_LIMIT * CLOCK_PERIOD_NS);
        failures = failures + 1;
        $display("FAIL: time limit of %0d cycles reached", TIME_LIMIT);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
