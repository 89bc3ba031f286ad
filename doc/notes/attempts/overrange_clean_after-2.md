# overrange_clean_after, attempt 2

Figure before: PILEUP high through the clean 5 pC event at ss_hot and ss_cold (attempt 1,
measured with the first cut's follower in the baseline memory).

Change: the transfer switch S_T also closed for the TAC reset window (t_TR, the recovery
timer in ctrl), so that the step on SUM, when the TAC leaves the rail after an overrange flat
top, was carried through C_LPF onto CSP_OUT, which the CSP holds, instead of onto X.

Result: PILEUP was low for the clean event at every corner. But every ordinary event then
kicked CSP_OUT at the start of its TAC reset, because the TAC's clear switch lifts SUM for
about 50 ns, and at ss_cold CSP_OUT stayed more than 50 mV from its baseline until 12.5 us
after a 20 pC event (12.9 us in one of ten mismatch samples at tt, full sign-off run). The
change was taken back. The next full run, with the baseline memory rebuilt around the PMOS
pseudo-resistor (which slews X at about 18 mV/us against the follower's 10 mV/us), met the
row at every corner without it. The row is met, and no change of ctrl remains from this
attempt.
