# leakage_compensator, attempt 2

Figure before: the compensator of attempt 1 is not in the channel, because the fixture
found no operating point at ss_cold once it was merged with the fast-reset mode.

Change: the same compensator on the channel with the fast-reset mode. The fixture holds ACQ
and the slow loop's hold line (LHOLD, later HOLD) low and the compensator's gate at VSS for the operating point (sink off, as the
window leaves it with no DC current on IN). The fast loop's tails are no longer switched:
its amplifier stays biased (4 uA) and only the output cascodes that reach the held gate are
switched with ACQ.

Result (`leakage`, 100 nA from the end of the supply ramp, event at 100 us, schematic, one
run a corner on this revision): met at every corner, see the table below.

| Corner | idle shift | 10 pC event |
|---|---|---|
| tt | 1.59 mV | 0.9995 V |
| ss_hot | 0.98 mV | 0.9204 V |
| ss_cold | 0.01 mV | 0.9338 V |
| ff_cold | 3.27 mV | 1.0895 V |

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

Kept.
