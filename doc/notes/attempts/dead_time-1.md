# dead_time, attempt 1

Figure before: a 10 pC reset ended 77 mV above the baseline at tt, with the release
threshold 1 % below the V_Q replica.

Change: the release threshold was moved to 4 % below the replica, to absorb the overshoot of
the CSP output behind the charge that the sink removes.

Result: 8.9 us at tt, but 22 us (no recovery within the bench window) at ss_hot, ss_cold and
ff_cold (full sign-off run). A hand run at ss_hot showed the comparator releasing 131 mV
below the baseline, instead of about 80 mV, and a smaller overshoot, so the reset ended 86 mV
below the baseline, where the 20 pA feedback resistor restores it only over milliseconds.
The spread of the release point over corners is not yet explained; the other two corners
were not examined.
