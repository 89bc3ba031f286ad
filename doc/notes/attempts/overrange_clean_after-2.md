# overrange_clean_after, attempt 2

Figure before: PILEUP high through the clean 5 pC event at ss_hot and ss_cold (attempt 1).

Change: the transfer switch S_T also closes for the TAC reset window (t_TR, the recovery
timer in ctrl), so that the step on SUM, when the TAC leaves the rail after an overrange flat
top, is carried through C_LPF onto CSP_OUT, which the CSP holds, instead of onto X.

Result: PILEUP is low for the clean event at every corner, and still high through the 40 pC
and pile-up flat tops (overrange bench on the schematic with the extracted core). The row is
met; at tt the channel's 10 pC reading and the residual row did not move.
