# Over-range detection with the analog pad on IN

With the kit's analog pad on IN, the pad's p+ diode takes the over-range charge during the
detector pulse, before the input clamp conducts, so CLAMP never rises and PILEUP stayed low
for 40 pC and for two 20 pC events 1 µs apart.

The reset itself is shorter than the charge suggests, because the pad's diode has already
removed the excess. Measured with the pad at tt and ss_cold, SAT stays high for:

| Event | tt | ss_cold |
|---|---|---|
| 20.56 pC (20 pC behind 0.56 pC) | 9.08 µs | 9.16 µs |
| 40 pC | 10.45 µs | 9.51 µs |
| two 20 pC events 1 µs apart | 12.43 µs | 11.67 µs |

Fix: a timer in the control logic runs while SAT is high and sets the PILEUP latch when its
ramp crosses a sense inverter, after 9.9 to 12.5 µs over the corners (11.3 µs at tt) and after
half that in FAST, where a second current stack doubles the ramp current. With the pad's
secondary-protection output left open it flagged the pile-up at tt and ss_cold in both modes;
with that output tied to IN it flagged it at ss_cold and ff_cold only. It flags no 20.56 pC
event at any corner. The pad is not yet in the benches (see the note on the input pad), so the
channel's rows are judged without it, where the clamp flags both cases.

A single 40 pC event is not separated from full scale by the reset width. At ss_cold the pad
leaves about 20.8 pC on IN, within 4 % of a 20.56 pC event, while the timer spreads by about
±12 % over the corners (capacitor ±10 %, inverter threshold with VDD and temperature). With the
pad, a single 40 pC event is therefore still not flagged at tt and ss_cold. It needs a detector
of the pad's conduction itself, such as IN above its in-range peak, which is not built.

The peak of IN does separate the two events at every corner, but only for a few nanoseconds
at the slow corners. The peaks and the time that IN spends above 3.5 V are given in the table
below (`overrange` with the pad, built channel).

| Corner | 20 pC peak | 40 pC peak | 40 pC above 3.5 V |
|---|---|---|---|
| tt | 3.34 V | 4.17 V | 43 ns |
| ss_hot | 3.30 V | 3.79 V | 7 ns |
| ss_cold | 3.36 V | 3.93 V | 9 ns |
| ff_cold | 3.36 V | 4.48 V | 0.65 us |

The input clamp conducts at 40 pC only at ff_cold, where its sense sets PILEUP. A lower clamp
reference was tried and did not flag ss_hot, because the clamp's current at the peak charges
the follower node CLK rather than the sense copy. The measured thresholds and the operating
point trouble that the variants met are recorded with the over-range attempts. In the same
runs the reset-width timer did not flag the pile-up at tt and ss_hot.

A 20 pC event that arrives 20 us after a 0.56 pC event carries PILEUP at tt and ss_hot, in
both modes, while a lone 20 pC event does not and CLAMP stays low. The flag comes from the
control logic, not from the clamp.
