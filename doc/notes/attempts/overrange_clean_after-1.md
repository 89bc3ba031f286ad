# overrange_clean_after, attempt 1

Figure before: PILEUP high through the clean 5 pC event at ss_hot and ss_cold, after the
40 pC event and the 20 pC pile-up.

Change: the reset landing was brought within 12 mV of the baseline at every corner (see the
second dead-time attempt), so that the DRIFT window would not see a low landing.

Result: still flagged at ss_hot and ss_cold. CSP_OUT now lands within 3 mV of its baseline
after the pile-up, but DRIFT rises again about 1 us after the pile-up's flat top ends, and
stays high until the clean event arrives. During the pile-up flat top the TAC output sits at
the 3.0 V rail, so SUM leaves its virtual ground (0.50 V instead of 0.62 V at ss_hot, 0.48 V
instead of 0.80 V at ss_cold). When TAC_RST restores SUM, C_LPF carries the step onto X, which
then lies 107 mV (ss_hot) and 257 mV (ss_cold) above CSP_OUT and slews back at about 10 mV/us,
too slowly for the 12 us before the clean event. The cause lies in the TAC and baseline
blocks, not in the landing.
