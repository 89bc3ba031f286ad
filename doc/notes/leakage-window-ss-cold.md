# Acquisition window closed on the loop's tail at ss_cold

At ss_cold (3.0 V, -20 C) `leakage` read CSP_OUT 42.1 mV below the replica at 98 to 99 us.
The sink and its cascode kept their headroom (gate 0.94 V, source 0.16 V, drain 0.39 V, IN
0.74 V), and the loop did not ring after its first undershoot of 0.31 V. It was still settling
when ACQ fell 20 us after PON: CSP_OUT 5 mV low and rising, the gate 10 mV above the hold
capacitor. The proportional part was lost at the close, so the sink held too little and CSP_OUT
fell by 0.74 mV/us, all the way to the event. The tail decays with a time constant of about
3 us there, slower than at the other corners because the degeneration resistor is larger cold.

Fix: the window capacitor is 5.4 pF instead of 3.6 pF, so ACQ stays high for about 30 us and
closes after the tail has settled.

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
