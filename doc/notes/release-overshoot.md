# Release threshold 20 mV below the baseline

With the release threshold 1 % below the V_Q replica, a 10 pC reset ended with CSP_OUT
77 mV above its baseline, beyond the 50 mV of the dead-time definition. The CSP output lags
the charge that the sink removes by its loop time (about 25 ns), and the comparator and the
sink turn-off add their own delay, at a reset slope of 2.3 V/us. These delays were not
measured one by one.

Fix: the release threshold is 4 % below the replica (about 80 mV), and the reset now ends
about 30 mV above the baseline at tt. The baseline correction removes the remaining offset
from the TAC amplitude, because V1 is captured after the overshoot. At ss_hot, ss_cold and
ff_cold the reset still ends more than 50 mV from the baseline (see the dead-time attempt).
