# TEST ramp steepened by switch leakage when fast and hot

The return ramp of TEST is 244 pA on 1.3 pF. The first TEST driver had a pull-up PMOS of
w=8u l=0.4u and a hold NMOS of w=10u l=0.45u, and each leaks about 150 pA when off at ff,
85 C and 3.0 V. The hold's leakage adds to the ramp current at the top of the ramp, and in
`test_driver` at that crossing (schematic, `signoff sim signoff/heiboost.toml test_driver
--corner ff_cold --at temp=85 --at vdd=3.0`) the steepest
slope was 0.332 V/ms, just over the 0.33 V/ms limit. The pull-up's leakage opposes the ramp
near VSS and held TEST at 28 mV, which is the threshold of the end-of-ramp detector at 85 C
(n*UT*ln 2), so a little more leakage would have left the hold open for good.

Fix: the hold NMOS is w=16u l=0.8u (26 pA off, 220 ohm on at ss and 85 C), the pull-up PMOS
is w=5u l=0.4u (about 100 pA off, 6 ns step at ss), and the detector's gate diode runs at
four times the pull-up's current density, which raises its threshold to n*UT*ln 4 (47 mV at
27 C). At the same crossing the steepest slope is 0.228 V/ms and the hold closes with TEST
at 22 mV.
