// ============================================================================
// seq.sv  Self-test sequencer of the channel
// ============================================================================

`timescale 1ns / 1ps

module seq #(
    parameter int WAIT_CYCLES = 2 ** 20
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       start,
    input  logic [9:0] win_lo,
    input  logic [9:0] win_hi,
    input  logic       sat,
    output logic       pass,
    output logic       done,
    output logic       test_drv
);

    localparam int         STEP_TIMEOUT = 64;
    localparam logic [9:0] COUNT_FULL   = 10'd1023;
    localparam int         TIMER_WIDTH  = ($clog2(WAIT_CYCLES) > 6) ? $clog2(WAIT_CYCLES) : 6;

    typedef enum logic [1:0] {
        IDLE,
        STEP,
        COUNT,
        RETURN
    } state_t;

    // ========================================================================
    // Reset and input synchronisers
    // ========================================================================

    // Asserted at once, released on the second clock edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    logic [1:0] start_sync;
    logic [1:0] sat_sync;
    logic       start_last;
    logic       start_rise;
    logic       sat_high;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            sat_sync   <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            sat_sync   <= {sat_sync[0], sat};
            start_last <= start_sync[1];
        end
    end

    assign start_rise = start_sync[1] && !start_last;
    assign sat_high   = sat_sync[1];

    // ========================================================================
    // Test sequence
    // ========================================================================

    state_t                 state;
    logic [9:0]             count;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   in_window;

    always_comb in_window = (count >= win_lo) && (count <= win_hi);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state    <= IDLE;
            count    <= '0;
            timer    <= '0;
            pass     <= 1'b0;
            done     <= 1'b0;
            test_drv <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state    <= STEP;
                        count    <= '0;
                        timer    <= '0;
                        pass     <= 1'b0;
                        done     <= 1'b0;
                        test_drv <= 1'b1;
                    end
                end

                STEP: begin
                    if (sat_high) begin
                        state <= COUNT;
                        count <= 10'd1;
                    end else if (timer == TIMER_WIDTH'(STEP_TIMEOUT - 1)) begin
                        state    <= RETURN;
                        timer    <= '0;
                        done     <= 1'b1;
                        test_drv <= 1'b0;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // The window pins are read on the cycle at which SAT is seen low
                COUNT: begin
                    if (!sat_high) begin
                        state    <= RETURN;
                        timer    <= '0;
                        pass     <= in_window;
                        done     <= 1'b1;
                        test_drv <= 1'b0;
                    end else if (count == COUNT_FULL - 10'd1) begin
                        state    <= RETURN;
                        count    <= COUNT_FULL;
                        timer    <= '0;
                        done     <= 1'b1;
                        test_drv <= 1'b0;
                    end else begin
                        count <= count + 10'd1;
                    end
                end

                // TEST ramps back down meanwhile, and the channel baseline settles
                RETURN: begin
                    if (timer == TIMER_WIDTH'(WAIT_CYCLES - 1)) state <= IDLE;
                    else                                       timer <= timer + 1'b1;
                end
            endcase
        end
    end

endmodule
