# csp_linearity, attempt 1

Figure before: no row (the first cut had no linearity row below the trip).

Change: the folding sinks were rebuilt for an output floor of 0.36 to 0.49 V and the trip
tap set at 35 % of the V_Q replica (see the trip attempts), so that a 1.2 pC step stays in
the CSP's linear range.

Result: the step of one 1.2 pC event matches four 0.3 pC steps within 0.02 to 0.08 % at tt,
ss_hot and ss_cold (csp_range on the schematic with the extracted core). At ff_cold the trip
is 1.09 pC, so the 1.2 pC step is reset and the bench prints 100 %. The row falls short for
the trip's reason alone, and follows the trip row: the linearity below the trip is met
wherever the trip lies above 1.2 pC.
