# Event edge coupled into the held baseline through the filter gate

The first pseudo-resistor of the baseline filter was one PMOS of w=1u l=20u, with five such
units as its replica. On the event edge of `baseline_step` (OUT falling 1.3 V in 50 ns, HOLD
30 ns after SAT) X fell 3.2 mV before S_H opened, against an aim of 2.5 mV. About 2.2 mV came
in the first 10 ns, before the device saturated. In the linear region half of its channel
charge hangs on OUT, so the falling OUT pulled the gate node RG down by about 40 mV (RG and LS
move together through the replica's gate capacitance, and LS is the buffer's output), and the
gate-source capacitance passed that step to FILT and X. The rest is the 20 nA saturation
current over the 80 ns before S_H opens.

Fix: the device and its replica units are w=0.5u l=10u, the same W/L at a quarter of the gate
area. The slew and the small-signal time constant are unchanged, and the hold move is 1.9 to
2.3 mV over the four corners, of which about 1.4 mV is the saturation current. A 200 fF
capacitor on RG took off only another 0.2 mV and was left out.
