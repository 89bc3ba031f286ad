# csp_range without an operating point at ff_cold

In the first full run with the drawn core, csp_range found no operating point at ff_cold:
gmin and source stepping failed and the transient start stopped with "timestep too small".
Its three CSP cores have SAT driving their sinks, the same reset loop that stops Newton
iteration in the channel benches.

Fix: the bench holds the three SAT nodes low for the operating point only (.ic without uic),
as the channel benches hold the control lines, and the run converges at every corner and
crossing.
