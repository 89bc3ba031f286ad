# Ramp divider units on one multiplier

The TEST driver's 1 uA / 4096 divider set each mirror diode and the 4x detector source as one
instance with m=16 (or m=4). An instance with a multiplier gets one mismatch draw for all of
its copies, so the divider's ratios were counts of units on paper, while the simulation matched
the units perfectly.

Fix: every unit is an instance of its own (68 units in place of five instances). The nominal
figures do not change (`test_driver` at ss_cold: step rise 5.14 ns, return in 15.58 ms, hold
143 ohm, as before).
