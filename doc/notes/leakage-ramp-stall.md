# Leakage during the supply ramp stalled the simulator

With 100 nA into the detector node from t = 0, the first 12 us of `leakage` took more than
four minutes of CPU at tt, with or without the compensator, against 90 s for the whole 114 us
run without leakage; the bench then had the kit's pad on IN. While VDD is below IN the current
flows through the pad's p+ diode into the rising supply, and the diode's steep characteristic
forces tiny steps.

Fix: the bench starts the leakage at the end of the supply ramp (0 to 100 nA from 10 to 11 us),
15 us or more before the power-on one-shot ends, so the compensator still meets the full
current at its first acquisition.

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
