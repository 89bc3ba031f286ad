# csp_range without an operating point at ff_cold

In the first full run with the drawn core, csp_range found no operating point at ff_cold:
gmin and source stepping failed and the transient start stopped with "timestep too small".
Its three CSP cores have SAT driving their sinks, the same reset loop that stops Newton
iteration in the channel benches.

Fix: the bench holds the three SAT nodes low for the operating point only (.ic without uic),
as the channel benches hold the control lines, and the run converges at every corner and
crossing.

Later, with the trip threshold's new arms, the same deck again found no operating point at
the crossing ff_hot_low (ff, 3.0 V, 85 C, bcs). Without noopiter it failed at tt instead,
and guesses for its sixteen main nodes led to a wrong operating point at ff_hot_low (a trip
of 1.78 pC instead of 1.16). Fix: `make nodeset` also runs this deck's operating point at
tt and writes every node voltage as a guess (`build/nodeset_csp_range.spice`), which the
deck includes; it then converges at the four locked corners and the five crossings.
