# overrange_flag_40pc, attempt 1

Figure before: with the kit's analog pad on IN, the `overrange` bench flags the 40 pC event
at ff_cold only. The figures of the built channel are given in the table below.

| Corner | IN at 40 pC | flagged_40pc | flagged_pileup | clean_unflagged | idle_end |
|---|---|---|---|---|---|
| tt | 4.17 V | 0 | 0 | 1 | 1 |
| ss_hot | 3.79 V | 0 | 0 | 1 | 1 |
| ss_cold | 3.93 V | 0 | 1 | 1 | 1 |
| ff_cold | 4.48 V | 1 | 1 | 1 | 1 |

Analysis: a lone 20 pC event lifts IN to 3.30 V at ss_hot, 3.34 V at tt and 3.36 V at
ss_cold and ff_cold, and a 20 pC event 20 us behind 0.56 pC reaches the same peak within
5 mV, in FAST too (tt and ss_hot). The gap to the 40 pC peak is therefore 0.43 V or more at
every corner. It is short, however, because the pad's p+ diode removes the excess within the
detector pulse. IN stays above 3.5 V for 7 ns at ss_hot and 9 ns at ss_cold, against 43 ns
at tt and 0.65 us at ff_cold. In a DC sweep of IN the clamp's sense trips at about 10 uA of
clamp current at every corner, not at the 2 uA that the 1/100 copy and the 40 nA threshold
suggest.

Change tried (not kept): a single diode of 1 um by 46 to 60 um replaced the reference stack.
It sits in strong inversion, so its temperature drift opposes that of the clamp and of the
follower. The trip voltage of the clamp in DC is given in the table below, with the sense
tripped by a sweep of IN.

| Corner | as built | one diode, 60 um |
|---|---|---|
| tt | 3.90 V | 3.58 V |
| ss_hot | 3.91 V | 3.66 V |
| ss_cold | 4.14 V | 3.72 V |
| ff_cold | 3.84 V | 3.48 V |

Result: with the single diode (60 um) ff_cold met every flag, with IN at 4.42 V instead of
4.48 V. At ss_hot the flag stayed low, also with a 1/10 sense copy and a 400 nA threshold
and with a follower ten times narrower. CLK, which carries the follower's and the clamp's
source capacitance, rose by only 0.14 V at 40 pC against 0.06 V for a lone 20 pC event, and
the sense node CLS fell from 2.96 V to 2.78 V during a spike of a few nanoseconds. The
channel's operating point also became fragile. Seven of the eight builds of these variants
lost it at one corner (at tt from a zero guess, at ss_hot from the tt guesses or at ss_cold
from the ss_hot guesses), while the channel as built finds it at all four. The sense of the
clamp follows a current that lasts a few nanoseconds at the slow corners, so it cannot tell
40 pC from 20 pC by conduction alone. A
detector that holds the peak of IN on a small node of its own (an n+ source follower into a
few tens of fF with a slow discharge), compared with a level near 3.6 V, is the next
candidate.
