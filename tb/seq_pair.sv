// ============================================================================
// seq_pair.sv  Two sequencers on one step, for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// ngspice's Icarus co-simulation runs one instance a process, so the
// self-test bench takes both sequencers through this one module. With all four
// window buses on its input (44 bits) neither sequencer started, so the second
// window is a parameter and the input stays at 24 bits. d_cosim takes the bits
// of each vector from the most significant one down.
module seq_pair #(
    parameter logic [9:0] WIN_LO_B = 10'd60,
    parameter logic [9:0] WIN_HI_B = 10'd120
) (
    input  logic [23:0] inputs,     // clk, rstn, start, sat, win_lo, win_hi of A
    output logic [5:0]  outputs     // A pass, done, test_drv, B pass, done, test_drv
);

    seq sequencer_a (
        .clk      (inputs[23]),
        .rstn     (inputs[22]),
        .start    (inputs[21]),
        .sat      (inputs[20]),
        .win_lo   (inputs[19:10]),
        .win_hi   (inputs[9:0]),
        .pass     (outputs[5]),
        .done     (outputs[4]),
        .test_drv (outputs[3])
    );

    seq sequencer_b (
        .clk      (inputs[23]),
        .rstn     (inputs[22]),
        .start    (inputs[21]),
        .sat      (inputs[20]),
        .win_lo   (WIN_LO_B),
        .win_hi   (WIN_HI_B),
        .pass     (outputs[2]),
        .done     (outputs[1]),
        .test_drv (outputs[0])
    );

endmodule
