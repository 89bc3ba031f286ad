# ci_budget, attempt 5

Figure before: 117.9 core-minutes for the whole CI run on a clean clone of revision 0000366,
and 109.9 on a clean clone of bcc760f on an idle machine (6,561 s user and 35 s system).

Analysis: the leakage compensator and its acquisition window add 77 transistors to the
channel's 437, and a channel bench's CPU time follows its device count (`channel` at tt:
matrix load time 29.2 s against 25.2 s, with 2.5 % more iterations), so with the new
`leakage` bench the run would have passed the ceiling of 120. The levers measured, each on
one bench at tt against the same bench without it, both runs side by side (CPU time of
`signoff sim`):
- trtol 2: `gain` with three samples 155.7 s against 179.1 s with the same figures, but
  `deadtime` stopped at 22.2 us with "timestep too small" at node ibias. Not kept.
- a maximum time step of 1 us in the benches with long idle spans (`residual`, `startup`,
  `leakage`): 4 to 6 % less, and the averages over 1 us windows found no points. Not kept.
- KLU, with the operating-point guesses solved on Sparse (KLU found an internal node of a
  resistor of the drawn core singular in that deck at ss_hot) and no guess on the nodes that
  touch only resistors or sources: `channel` 38.5 s against 41.1 s, the same figures in every
  bench and corner run (`channel` at the four corners, `deadtime`, `leakage`, `startup`,
  `selftest`, `test_return`, `csp_range`, `overrange` and `csp_lost` at one or two). In the
  clean-clone CI run of the compensator design on KLU, however, `startup` took 7.7
  core-minutes against 4.2 and `csp_range` 3.0 against 2.0, and the fixture at tt found no
  operating point (KLU found an internal resistor node of the drawn core singular). Not kept.
- the compensator's slow loop switched by HOLD, PON and ACQ in series instead of a hold line
  of its own from the control block: 10 transistors fewer. It went out with the compensator.
- the planted memory capacitor fault aimed at a row of the model at tt (`model_residual_tt`),
  which the fault breaks there (1.75 % against 1 %): one model run of about 2.6 core-minutes
  instead of four (9.2). Kept.

With the kept levers, against the channel without the compensator on Sparse: `gain` (two
samples) 105.9 s against 97.9 s, `deadtime` (no samples) 64.4 s against 61.5 s, `linearity`
229.3 s against 220.9 s.

Result: the compensator is not in the channel (attempt record leakage_compensator-2), and only
the fault's new aim is kept. `.ci/run` on a clean clone of revision 0f72558, an idle 8-core
machine, took 132.3 core-minutes (7,890 s user and 46 s system, 20.0 minutes of wall time), with
the memory capacitor fault at 2.6 core-minutes instead of 9.2. Apart from that aim the design
is the one that took 109.9 core-minutes on revision bcc760f. `signoff sim` of `channel` at tt on
it took 42.6 s of CPU on the idle machine right after the run against 34.7 s three and a half
hours before, beside other simulations, so the machine ran about a fifth slower, and the run is
over the ceiling of 120 with no change to the channel. What is left: fewer channel events or
devices per row, and a measurement of the machine's speed beside each run.

A last run on a clean clone of revision 61ccc4d, where the TEST driver's divider units became
instances of their own (63 devices more in `test_driver`, `selftest` and `test_return`), took
133.8 core-minutes (7,983 s user and 45 s system, 19.7 minutes of wall time).
