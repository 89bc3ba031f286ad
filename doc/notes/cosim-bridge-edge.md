# Self-test run stopped at the TEST step

With the sequencer's TEST_DRV leaving d_cosim through a `dac_bridge` with 0.2 ns or 1 ns edges,
ngspice stopped 1 ns into the TEST step with "timestep too small, trouble with node test". The
same step from a PWL source with a 0.2 ns edge ran, and so did the bridge with a maximum time
step of 5 ns for the whole run, so the event-driven edge and the fast analog step together were
the cause.

Fix: the bridge gives the sequencer's outputs 5 ns edges, about what a small 1.2 V output cell
gives into the level shifter and its wire. The shifter, the TEST driver and the channel keep
their own edges.
