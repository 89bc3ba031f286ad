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
half that in FAST, where a second current stack doubles the ramp current. It flags the pile-up
with the pad at tt and ss_cold in both modes, and no 20.56 pC event at any corner.

A single 40 pC event is not separated from full scale by the reset width. At ss_cold the pad
leaves about 20.8 pC on IN, within 4 % of a 20.56 pC event, while the timer spreads by about
±12 % over the corners (capacitor ±10 %, inverter threshold with VDD and temperature). With the
pad, a single 40 pC event is therefore still not flagged at tt and ss_cold. It needs a detector
of the pad's conduction itself, such as IN above its in-range peak, which is not built.
