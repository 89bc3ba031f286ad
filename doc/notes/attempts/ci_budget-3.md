# ci_budget, attempt 3

Figure before: about 62 core-minutes for the whole CI run (attempt 2).

Analysis: after attempt 2 the gain samples (20.5 core-minutes), linearity (10.3) and residual
(8.4) were two thirds of the run. A channel event costs 20 to 26 s of CPU wherever it sits in
a sequence, so only fewer events or a cheaper time point can save much. The looser
tolerances that would make each point cheaper stop the channel run (attempt 2), and the
locked rows fix the gain bench at 30 samples of two events.

Change:
- The linearity bench reads five events (2, 6.5, 11, 15.5 and 20 pC) instead of six; the
  fine sweep of the range is the channel model's.
- The trip threshold's three resistor arms use a unit four times longer (544 kohm), 10
  devices instead of 41, with the same ratios but for the supply term (0.24 instead of
  0.229).
- csp_range starts from guesses of its own tt operating point, which it needed at a
  crossing (see the crossing record).

Result: 60.9 core-minutes for the whole CI run on a clean clone (3,644 s user and 8 s system
CPU of .ci/run and its children, /usr/bin/time, otherwise idle 8-core machine, 8.8 minutes of
wall time): linearity 8.3 core-minutes, the gain samples 20.5, residual 8.4, overrange 6.3,
deadtime 5.7, startup 3.7. A second clean-clone run of the same revision took 57.8
core-minutes (3,463 s user and 7 s system, 8.4 minutes of wall time; gain 19.6, linearity
8.2, residual 8.0), and a third 58.6 (3,509 s user and 7 s system; its only change was a
comment). The budget is held in two runs of three and exceeded by about 1 core-minute in the
other, within the spread of repeated runs on this machine, so the row stays open:
it is not held with margin.
What is left: a cure for the latch glitch that stops looser tolerances (a quarter of the
run), or a channel with fewer logic devices (ctrl holds 342 of the 563 transistors).
