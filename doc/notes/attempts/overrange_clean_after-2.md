# overrange_clean_after, attempt 2

Figure before: PILEUP high through the clean 5 pC event at ss_hot and ss_cold (attempt 1).

Change: the transfer switch S_T also closed for the TAC reset window (t_TR, the recovery
timer in ctrl), so that the step on SUM, when the TAC leaves the rail after an overrange flat
top, was carried through C_LPF onto CSP_OUT, which the CSP holds, instead of onto X.

Result: PILEUP was low for the clean event at every corner (overrange bench, schematic with
the extracted core). But every ordinary event then kicked CSP_OUT at the start of its TAC
reset, because the TAC's clear switch lifts SUM for about 50 ns, and at ss_cold the kick left
CSP_OUT more than 50 mV from its baseline until 12.5 us after a 20 pC event (12.9 us in one
of ten mismatch samples at tt, full sign-off run). The change was taken back. The clean event
arrives about 5 us after the pile-up's flat top, while X is still 100 to 250 mV away from
CSP_OUT, so that event would read wrong and its flag is the DRIFT window doing its job. A
fix needs the TAC's summing node held during an overrange flat top, or a quieter TAC reset.
