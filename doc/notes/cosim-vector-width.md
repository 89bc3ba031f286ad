# Second sequencer in d_cosim never started

The self-test bench first ran two sequencers, one with a window around the count and one with
a window above it. Two `d_cosim` instances of Icarus in one ngspice run gave "mismatched
XSPICE/co-simulator input counts: 24/0" for the second, because the Icarus co-simulation serves
one instance a process. One wrapper with both sequencers and all four window buses (44 input
bits) then loaded without a warning, but neither sequencer ever raised TEST_DRV. The same module
with a 24-bit input vector runs, so the width of the vector is taken as the cause (more than 32
bits was not tried in steps).

Fix: `tb/seq_pair.sv` holds both sequencers behind a 24-bit input vector. Sequencer A takes its
window from the bench, and the window of sequencer B (60 to 120 cycles) is a parameter of the
wrapper.
