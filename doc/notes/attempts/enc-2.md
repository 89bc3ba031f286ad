# enc, attempt 2

Figure before: 243 e rms at tt and 283 e at ss_hot (noise bench). The folding sinks gave
151 e, the input pair 139 e, the cascodes and load 100 e and the feedback network 66 e.

Change: the tail was raised to 28 units of the reference diode (293 uA, 147 uA and
gm = 2.7 mS a device) on a 1200 um by 0.5 um input device. The folding sinks are 16 fingers
of the sink diode (128 um by 10 um, 167 uA, V_ov = 0.55 V, gm = 0.65 mS), so each cascode
branch carries 20 uA at every corner. The mirror load runs at V_ov = 0.55 V. The bias
filter is 4 Mohm with 5 pF, and the sink diode carries 10 uA, which halves the common-mode
noise that the sinks pass to the output. The feedback device is 80 um long with a 5 pF
capacitor on its gate bias, and clamps keep the fold nodes below the tail.

Result: 129.8 e at tt, 146.5 e at ss_hot, 126.2 e at ss_cold and 120.9 e at ff_cold. At tt the
input pair gives 100 e, the sinks 43 e, the cascodes and load 21 e, the amplifier bias 25 e, the
feedback network 51 e and VREF_IN 33 e. Static power is 1.50 mW, the CSP loop phase margin
70 to 73 deg, and the output floor 0.36 to 0.48 V.

It fell short of the group budgets in the feedback network (51 e against 35 e), see the note on
the feedback device's gate, in the amplifier bias (25 e against 20 e), whose noise reaches the
output through the common-mode coupling of the fold nodes into the input gates, and in VREF_IN
(33 e against 25 e, bias block). At ss_hot the input pair alone gives 119 e.
