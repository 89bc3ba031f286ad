# csp_trip, attempt 1

Figure before: no row (the first cut had no trip row).

Change: the comparator's trip tap is 70 of 200 equal rhigh units of the buffered V_Q replica
(35 %, about V_Q - 1.28 V at tt), and the folding sinks were rebuilt for an output floor of
0.36 to 0.49 V, so the trip stays about 0.25 V above the floor at every corner.

Result: the trip charge is 1.26 pC at tt, 1.42 pC at ss_hot, 1.50 pC at ss_cold and 1.09 pC
at ff_cold (csp_range on the schematic with the extracted core). It falls short at ff_cold,
where C_F is 10 % low (capacitors at bcs) and V_Q is 4 % low, and both lower the charge for
the same voltage step. The spread from ff_cold to ss_cold is a ratio of 1.38, more than the
1.33 of the 1.2 to 1.6 pC window, so no tap of a ratio to V_Q fits both ends. A fixed step
below V_Q would still carry the 20 % spread of C_F. Moving the tap down by 10 % would meet
ff_cold but take ss_cold to about 1.65 pC and the trip within 0.15 V of the floor at ss_hot.
