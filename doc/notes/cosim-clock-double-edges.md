# Sequencer counted 42 for a 34-cycle SAT pulse in d_cosim

The first ngspice deck around the sequencer brought CLK in as an analog pulse with 1 ns edges
through an `adc_bridge` with in_low=0.4 and in_high=0.8. A 1.71 us SAT pulse then gave a count of
42 instead of 34, and PASS stayed low against a window of 30 to 40. Whenever a time step landed on
an edge between the two thresholds, the bridge passed X, and Verilog takes both 0 to X and X to 1
as rising edges, so the sequencer saw about one clock in four twice.

Fix: CLK comes from a digital `d_osc` at 20 MHz, and the bridges of RSTN, START and SAT have
in_low = in_high = 0.6 V, so that no X reaches the Icarus side. The same deck then counts 34 and
PASS rises. `benches/selftest.sp` does the same.
