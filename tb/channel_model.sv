// ============================================================================
// channel_model.sv  Behavioural channel for the sequencer testbench
// ============================================================================

`timescale 1ns / 1ps

module channel_model (
    input  logic test_drv,
    output logic sat
);

    // ========================================================================
    // Settings (pF, V, uA, ns), changed by the testbench between tests
    // ========================================================================
    real test_capacitance_pf = 1.0;
    real step_v              = 3.3;
    real reset_current_ua    = 2.0;
    real trip_charge_pc      = 1.4;
    real trip_delay_ns       = 25.0;
    real stop_delay_ns       = 15.0;
    real ramp_ns             = 35.0e6;
    real settle_ns           = 10.0e6;

    // ========================================================================
    // State
    // ========================================================================
    logic    driven      = 1'b0;
    realtime fall_time   = 0.0;
    real     fall_charge = 0.0;
    real     last_charge = 0.0;
    real     last_width  = 0.0;
    int      trips       = 0;

    initial sat = 1'b0;

    // Charge of the last step that has not come back yet. TEST ramps down
    // linearly over ramp_ns, and the baseline trails the ramp by settle_ns.
    function automatic real pending_charge_pc(input realtime now);
        real progress;
        progress = (now - fall_time - settle_ns) / ramp_ns;
        if (progress <= 0.0) return fall_charge;
        if (progress >= 1.0) return 0.0;
        return fall_charge * (1.0 - progress);
    endfunction

    // ========================================================================
    // Step and reset
    // ========================================================================
    always @(test_drv) begin
        if (test_drv === 1'b1 && !driven) begin
            driven      = 1'b1;
            last_charge = test_capacitance_pf * step_v - pending_charge_pc($realtime);
            if (last_charge >= trip_charge_pc) begin
                last_width = last_charge / reset_current_ua * 1.0e3 + stop_delay_ns;
                trips      = trips + 1;
                sat <= #(trip_delay_ns) 1'b1;
                sat <= #(trip_delay_ns + last_width) 1'b0;
            end else begin
                last_width = 0.0;
            end
        end else if (test_drv !== 1'b1 && driven) begin
            driven      = 1'b0;
            fall_time   = $realtime;
            fall_charge = test_capacitance_pf * step_v;
        end
    end

endmodule
