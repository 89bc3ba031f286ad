# ci_budget, attempt 4

Figure before: 106.3 core-minutes for the whole CI run on a clean clone of revision 4778b9d,
and 114 in a later measurement of the same design (gain samples 30, model 12, residual 11,
linearity 11, overrange 8, deadtime 8, startup 5).

Analysis: a channel event costs 20 to 40 s of CPU, most of it in the time points at the
logic edges of the trip, the release and the phase changes, where ngspice's time step is set
by the truncation error at trtol 1. The levers measured, one at a time on the channel benches
at tt (CPU time of `signoff sim`, one run):
- ngspice's default trtol (7), with 2 pF of pad capacitance on IBIAS: `channel` 25.7 s against
  35.7 s with the same 10 pC figure (0.99947 against 0.99944 V). `deadtime` stopped at the
  release with 'timestep too small' at node ibias; with 10 pF on IBIAS it ran but landed
  -49.2 mV against -4.8 mV, and at trtol 3 -56.6 mV. `gain` ran 30.7 s against 60.5 s but
  lost the transfer phase of its first event: the hold latch fell with SAT, because the Miller
  step of the transfer-timer gate pulls the latch node down by 0.65 V at trtol 1 and further
  with coarser steps; a stronger latch inverter then stopped the run at the same moment.
  `linearity` stopped at 2.8 us. Default trtol therefore gives wrong figures, not faster ones.
- a maximum time step in each .tran above the print step: `channel` 32.0 s against 35.7 s,
  `deadtime` 33.2 s against 32.1 s, the same figures; the step is set by the truncation error
  at trtol 1, not by the print step.
- KLU instead of Sparse: `channel` 33.3 s against 35.7 s and `deadtime` 34.7 s against 36.9 s,
  the same figures, once the operating-point guesses left out the nodes that touch only the
  kit's resistors (KLU cannot take a guess there). With the pad on IN, KLU found the matrix
  singular at an internal node of a resistor of the drawn core at ss_cold and ss_hot, so it
  was not kept.
- the fast-reset events of this revision add a second event to `deadtime` (about twice its
  CPU time, its ten mismatch samples included) and three to `linearity` (about 1.6 times).

Result: 117.9 core-minutes for the whole CI run on a clean clone of revision 0000366 (7,034 s
user and 40 s system CPU of .ci/run and its children, /usr/bin/time, 8-core machine, 19.5
minutes of wall time; one other simulation ran beside it for its first ten minutes). By bench,
from the run folders: the gain samples 25.3, linearity 19.1, deadtime 13.4, residual 11.8,
the model 10.3 and its planted fault 9.2, overrange 7.2. None of the levers was kept, and the
fast-reset mode's events cost about 13, so the run stays above the budget and under the
ceiling of 120. What is left: a cure for the logic-edge stalls that stop looser tolerances (the
hold latch's Miller step is one of them), or fewer channel events per row.
