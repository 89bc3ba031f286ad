// ============================================================================
// seq_reset_tb.sv  Unknown outputs of the sequencer around reset
// ============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real CLOCK_PERIOD_NS = 50.0;
    localparam int  SEED            = 20_240_611;

    logic       clk  = 1'b0;
    logic       rstn = 1'bx;
    logic       start;
    logic       sat;
    logic [9:0] win_lo;
    logic [9:0] win_hi;
    logic       pass;
    logic       done;
    logic       test_drv;
    logic       channel_sat;
    bit         use_channel = 1'b0;
    int         seed        = SEED;

    seq dut (
        .clk      (clk),
        .rstn     (rstn),
        .start    (start),
        .win_lo   (win_lo),
        .win_hi   (win_hi),
        .sat      (use_channel ? channel_sat : sat),
        .pass     (pass),
        .done     (done),
        .test_drv (test_drv)
    );

    channel_model channel (
        .test_drv (test_drv),
        .sat      (channel_sat)
    );

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    // ========================================================================
    // Unknown output bits, each counted once in each phase
    // ========================================================================
    logic [2:0] unknown_in_reset   = 3'b000;
    logic [2:0] unknown_after      = 3'b000;
    bit         in_reset           = 1'b0;
    bit         sampling           = 1'b0;
    int         samples            = 0;

    function automatic logic [2:0] unknown_bits();
        logic [2:0] outputs;
        outputs = {pass, done, test_drv};
        for (int bit_index = 0; bit_index < 3; bit_index++)
            unknown_bits[bit_index] = (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1);
    endfunction

    task automatic sample();
        if (!sampling) return;
        samples = samples + 1;
        if (in_reset) unknown_in_reset |= unknown_bits();
        else          unknown_after    |= unknown_bits();
    endtask

    always @(clk) sample();
    always @(pass or done or test_drv) #0 sample();

    // ========================================================================
    // Stimulus
    // ========================================================================
    task automatic scramble_inputs(input int count);
        int unsigned draw;
        repeat (count) begin
            @(negedge clk);
            draw   = $urandom(seed);
            start  = draw[0] ? 1'bx : draw[1];
            sat    = draw[2] ? 1'bx : draw[3];
            win_lo = draw[4] ? 10'bx : draw[14:5];
            win_hi = draw[15] ? 10'bx : draw[25:16];
        end
    endtask

    task automatic known_inputs();
        start  = 1'b0;
        sat    = 1'b0;
        win_lo = 10'd30;
        win_hi = 10'd40;
    endtask

    task automatic assert_reset();
        #3;
        rstn     = 1'b0;
        in_reset = 1'b1;
        #1;
        sampling = 1'b1;
        sample();
    endtask

    task automatic release_reset();
        @(negedge clk);
        known_inputs();
        @(negedge clk);
        rstn     = 1'b1;
        in_reset = 1'b0;
    endtask

    initial begin
        int waited;
        start  = 1'bx;
        sat    = 1'bx;
        win_lo = 10'bx;
        win_hi = 10'bx;

        // Power-up: inputs unknown, then toggling, all under reset
        assert_reset();
        repeat (10) @(negedge clk);
        scramble_inputs(40);
        release_reset();
        repeat (40) @(negedge clk);

        // One test through the channel model, then a reset in its wait
        use_channel = 1'b1;
        start       = 1'b1;
        repeat (4) @(negedge clk);
        start  = 1'b0;
        waited = 0;
        while (done !== 1'b1 && waited < 200) begin
            @(negedge clk);
            waited = waited + 1;
        end
        repeat (20) @(negedge clk);
        use_channel = 1'b0;
        assert_reset();
        scramble_inputs(40);
        release_reset();
        repeat (40) @(negedge clk);

        $display("samples = %0d", samples);
        $display("unknown_in_reset = %0d", $countones(unknown_in_reset));
        $display("unknown_after_release = %0d", $countones(unknown_after));
        $display("unknown_outputs = %0d", $countones(unknown_in_reset) + $countones(unknown_after));
        $finish;
    end

    // ========================================================================
    // Time limit
    // ========================================================================
    initial begin
        #(10_000 * CLOCK_PERIOD_NS);
        $fatal(1, "time limit reached");
    end

endmodule
