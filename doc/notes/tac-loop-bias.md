# TAC loop gain read at one output level

The TAC loop bench set the integrator's output level through a 1 Gohm resistor and a
nanoamp source, and the three integrating cases (meant at 0.3, 1.5 and 2.7 V) all came out
between 0.55 and 0.57 V, because gmin and leakage at the summing node outweighed the
nanoamp. The operating point also converged only through ngspice's transient fallback, so
the phase margin was read at one output level and at an uncertain bias.

Fix: a 1e9 H inductor in series with a level source closes the loop at DC only. The outputs
now sit at 0.298, 1.498 and 2.698 V, the operating point converges by gmin stepping, and the
worst margin is 65 deg (ff_cold, reset mode).
