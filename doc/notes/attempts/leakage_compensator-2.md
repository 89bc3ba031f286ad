# leakage_compensator, attempt 2

Figure before: the compensator of attempt 1 is not in the channel, because the fixture
found no operating point at ss_cold once it was merged with the fast-reset mode.

Change: the same compensator on the channel with the fast-reset mode. The fixture holds ACQ
and the slow loop's hold line (LHOLD, later HOLD) low and the compensator's gate at VSS for the operating point (sink off, as the
window leaves it with no DC current on IN). The fast loop's tails are no longer switched:
its amplifier stays biased (4 uA) and only the output cascodes that reach the held gate are
switched with ACQ.

Result (`leakage`, 100 nA from the end of the supply ramp, event at 100 us, schematic, one
run a corner, before the slow loop's hold line was changed): met at every corner, see the
table below.

| Corner | idle shift | 10 pC event |
|---|---|---|
| tt | 1.59 mV | 0.9995 V |
| ss_hot | 0.98 mV | 0.9204 V |
| ss_cold | 0.01 mV | 0.9338 V |
| ff_cold | 3.27 mV | 1.0895 V |

With the compensator held cleared on IN, `noise` at tt read 122.6 e. The ENC at tt against
the leakage current, from copies of `noise` with the detector's shot noise as a noise current
and a copy of the compensator's sink set for that current (not run in CI), is given in the
table below. The sink adds less noise than the detector itself, as the plan allows.

| Leakage | ENC | of which the detector's shot noise |
|---|---|---|
| 0 nA | 122.6 e | |
| 10 nA | 660 e | 488 e |
| 20 nA | | 679 e |
| 100 nA | 1713 e | 1498 e |

Analysis of the operating point at ss_cold (ss models, 3.0 V, -20 C), on copies of the
`channel` run with `op` alone, with the tails still switched:

| Variant | Operating point |
|---|---|
| channel without the compensator | found by Newton iteration, no stepping |
| channel with the compensator's bias section, or bias and hold network | found |
| sink gate tied to VSS, or 1e15 ohm from the held gate to VSS (sink and bias only) | found |
| whole compensator, ACQ and LHOLD held low or high, gate and trim node held or not | not found |
| guesses of tt, ff_cold, ss_hot, none, or the idle state at 99 us of `startup` at ss_cold | not found |
| rshunt 1e12 to 1e15, gmin 1e-11, pivtol 1e-18 and 1e-22, itl1 1000, ideal resistors | not found |
| the compensator's inputs and supply on sources of their own | not found |
| KLU | stops with "out of memory" |

The compensator alone, on fixed sources, converged only through the transient operating
point, at -20, 27 and 85 C. Cut into groups, its fast loop with the tails switched off (the
cascoded mirrors and the output stage's inner nodes left to leakage) and its slow loop each
stopped Newton iteration. With the tails always on, the compensator alone converges by gmin
stepping and the channel at ss_cold finds its operating point (`channel` met every row there).

The hold line of the slow loop was then moved from its own gate logic in the control block to
HOLD, and with `leakage` stopping at ff_cold two switches on PON and ACQ were added in series
with the slow loop's tail. A clean-clone CI run of that design on KLU (revision 953b8f9) ended in
SIGNOFF FAIL: every fixture bench at tt found no operating point (gmin stepping failed, and the
transient operating point found an internal node of a resistor of the drawn core singular),
`noise` converged only by the transient fallback at three corners (ENC 3,135 e at ss_hot),
and the run took 132.3 core-minutes (7,892 s user and 45 s system), over the ceiling of 120.
By bench, `gain` took 30.8 against 25.3 before, `startup` 7.7 against 4.2 and `leakage` 6.8.

Not kept: the compensator is not in the channel of this revision. Its device count alone adds
about 16 % to every channel bench, so it can land only with a cheaper compensator (fewer
devices in the fast loop and its bias) or a saving elsewhere in the run.
