# input_pad, attempt 2

Figure before: with the kit's analog pad on IN, the pad draws 0.14 nA out of IN at tt and
0.5 nA at ss_hot, which the DC feedback carries with CSP_OUT 57 to 150 mV above V_Q, so a
20 pC reset lands 58 mV low and the dead time reaches 14 us at tt, and `startup` drifts
8.3 mV at ss_hot (attempt 1, the note on the input pad). The leakage compensator can only sink
current.

Change (built on a branch of its own, not in the channel): the kit's pad on IN in the fixture
and in every bench with a detector, and a source into IN in the compensator. A PMOS with 1 Mohm
of degeneration feeds IN through an NMOS cascode with its gate on IB_CTL, so only n+ sits on
IN. Its gate is held on 1 pF behind 8 Mohm and cleared to VDD by PON. In the window a clamp
holds the sink's gate at a floor of about 0.25 V, under the sink's threshold, and passes the
fast amplifier's net pull-down out of the source's gate instead, so one output stage drives
both gates and no mismatch can leave sink and source on together. A 20 nA pull-up in the
window returns the source's gate to VDD while the sink's gate is above its floor. The fixture
holds ACQ high for the operating point, so each bench starts with the pad's current carried,
and `make nodeset` solves the cleared fixture first, then the acquiring one from its guesses.

Result (schematic, one run a corner, no mismatch samples): see the table below.

| Bench and figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| `deadtime` dead time, landing | 8.89 us, -7.8 mV | 9.12 us, -8.7 mV | 8.97 us, -19.0 mV | 8.63 us, +2.1 mV |
| `deadtime` FAST dead time, landing | 4.47 us, +10.9 mV | 4.59 us, +10.2 mV | 4.51 us, -7.3 mV | 4.33 us, +22.2 mV |
| `startup` idle drift (5 mV) | 2.5 mV | 6.6 mV, missed | ramp stops at 2.3 us | not finished in 20 min |
| `leakage` idle shift, 10 pC | 1.9 mV, 0.9995 V | 1.1 mV, 0.9204 V | ramp not finished | 3.7 mV, 1.0894 V |
| `channel` 10 pC | 0.9994 V | 0.9197 V | no operating point | 1.0894 V |

The ENC at tt with the pad is 156 e (the pad 69 e, the source's shot noise at 0.17 nA 57 e).
CSP_OUT idles about 7 mV above V_Q while the source carries current, the offset of the source
loop's pull-up and the sink gate's floor.

Analysis: at ss_hot CSP_OUT must first rise to that balance point before the source loop acts,
and the source's gate must then fall about 0.45 V from VDD, so the source comes in only as the
window closes. Presets of the gate near its working range started the source above the pad's
current and overshot (10.5 to 28 mV of drift). At ss_cold the supply ramp stops in the pad's
n+ diode, and the fixture finds no operating point. The pad's 60 transistor fingers and the
source's devices would also have added about 5 % to every channel bench, which the run's
ceiling of 120 core-minutes does not leave room for.

Not kept. Next: a source loop whose balance point lies at V_Q, a window that stays open until
it has settled, the ramp and operating point at ss_cold, and the pad's fingers merged for the
simulation (they are parallel devices of one size).
