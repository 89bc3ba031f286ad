# DRIFT as a slow ramp into the Schmitt trigger

With the pseudo-resistor filter in place, `residual` at ss_cold stopped at 222.9 us with
"timestep too small" (trouble reported on node ibias). The failure came as DRIFT rose after
the 0.28 pC residual event. DRIFT was the output of the crossbar-limited gate that combines
the two window flags, and it rose over about 100 ns, so the Schmitt trigger on DRIFT in the
control logic regenerated while its input was still moving. The first-cut follower passed
the same point only because its trajectory differed slightly.

Fix: the gate output (window) drives two inverters, the first long against crossbar current,
and DRIFT now switches in a few ns. The run passes the point and the baseline_step figures
are unchanged.
