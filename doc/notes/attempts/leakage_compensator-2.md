# leakage_compensator, attempt 2

Figure before: the compensator of attempt 1 is not in the channel, because the fixture
found no operating point at ss_cold once it was merged with the fast-reset mode.

Change: the same compensator on the channel with the fast-reset mode. The fixture holds ACQ
and LHOLD low and the compensator's gate at VSS for the operating point (sink off, as the
window leaves it with no DC current on IN), and `make nodeset` writes no guesses for the
compensator's own nodes.

Result (schematic, one bench a corner): `leakage` met its rows at tt (idle shift 1.58 mV,
10 pC event 0.9995 V) and at ss_cold (0.021 mV, 0.934 V); `startup` at ss_cold read the
event at 0.934 V with its idle flag set; `channel` met every row at ss_hot. At ss_cold the
fixture found no operating point.

Analysis of the operating point at ss_cold (ss models, 3.0 V, -20 C), on copies of the
`channel` run with `op` alone:

| Variant | Operating point |
|---|---|
| channel without the compensator | found by Newton iteration, no stepping |
| compensator alone, its inputs on fixed sources | found |
| channel with the compensator's bias section, or bias and hold network | found |
| sink gate tied to VSS, or 1e15 ohm from the held gate to VSS (sink and bias only) | found |
| whole compensator, ACQ and LHOLD held low or high, gate and trim node held or not | not found |
| guesses of tt, ff_cold, ss_hot, none, or the idle state at 99 us of `startup` at ss_cold | not found |
| rshunt 1e12 to 1e15, gmin 1e-11, pivtol 1e-18 and 1e-22, itl1 1000, ideal resistors | not found |
| compensator's IN, OUT, VQ_REP, VB_FB and IB_CTL on fixed sources instead | not found |
| ss models at 3.0 V and 0, 27 or 50 C (85 C converges) | not found |
| KLU | stops with "out of memory" |

Gmin stepping, source stepping and the transient operating point all fail, the last with
"timestep too small" and every node at NaN. The compensator's nodes that carry only leakage
in the held state (the OTAs' mirrors and tails, the sink's inner node, the held gate) are the
common factor, but no single group of them could be singled out: each of the fast loop's
mirrors, its output stage and the slow loop stopped the operating point on its own once the
gate had a DC path. A transient operating point without the Newton phases (optran 0 0 0
10n 20u) ends with CSP_OUT 0.16 V above its idle level, which is not an operating point.

The compensator is not kept. Next: a held state in which every node of the compensator carries
current (tails steered instead of switched, the slow loop's pA chain replaced), or guesses
at ss_cold from a continuation in temperature from ss_hot.
