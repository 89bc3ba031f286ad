# dead_time, attempt 2

Figure before: 22 us (no recovery within the bench window) at ss_hot, ss_cold and ff_cold,
8.9 us at tt. The reset ended 86 mV low at ss_hot, 233 mV low at ss_cold and 54 mV high at
ff_cold.

Change: the comparator was rebuilt (see the notes on the release threshold headroom and on
the replica buffer ringing). The release comparator runs on a 6 uA tail and turns its output
PMOS fully on at the release, so SAT falls about 15 ns after CSP_OUT crosses the release tap.
The tap is 8 of 200 ladder units (4 %) under the replica, the rise that CSP_OUT still makes
after the crossing. The trip tap is 70 units above VSS.

Result: the deadtime bench on the schematic gives the figures below. The stop delay runs from
CSP_OUT crossing the release tap to the sinks' cascode gate falling below 0.5 V, and the
landing is CSP_OUT 1 us after RST falls, less the baseline before the event.

| Corner | Baseline less release tap | Stop delay | SAT to RST (ctrl) | Landing | dead_us |
|---|---|---|---|---|---|
| tt | 75.7 mV | 15.7 ns | 0.46 ns | +4.6 mV | 8.87 us |
| ss_hot | 77.9 mV | 17.8 ns | 0.65 ns | +2.0 mV | 9.13 us |
| ss_cold | 82.5 mV | 17.1 ns | 0.53 ns | -11.8 mV | 8.94 us |
| ff_cold | 72.9 mV | 13.7 ns | 0.34 ns | +9.4 mV | 8.59 us |

The spread over corners comes mostly from the CSP's own lag after the sink stops, which adds
38 mV at ss_cold and 47 to 50 mV at the other corners, and from the reset slope (1.9 V/us at
ss_hot, 2.5 V/us at ff_cold).

Under mismatch (10 samples at tt) the landing spans -26.6 to +13.2 mV (sigma 11.4 mV) and
dead_us 8.45 to 9.22 us. The outlier is not the comparator's. In that sample VQ_REP lies 30 mV
under the CSP's quiescent output, because the replica follower in the bias block reads 17 mV
low and the CSP's level-shift follower 16 mV high. The comparator itself adds a sigma of
about 2 mV from the replica buffer, 2.7 mV from the release comparator and 0.7 mV from the
ladder (block testbench, 16 to 20 samples).
