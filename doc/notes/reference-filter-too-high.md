# VREF_IN filter of back-to-back diodes

A pseudo-resistor of two diode-connected PMOS in series was tried for the VREF_IN filter. Its
resistance near zero bias was far above 100 Gohm, so the simulator's node shunts and the
junction leakage set VREF_IN instead of the reference (VREF_IN came out near 0.06 V).

Fix: the filter is one PMOS biased from the feedback replica, saturating at about 20 pA and
near 1.3 Gohm at zero bias. With 5.4 pF the time constant is about 7 ms, and a leakage of
1 pA moves VREF_IN by about 1 mV only.
