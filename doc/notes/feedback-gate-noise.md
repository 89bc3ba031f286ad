# Feedback device noise set by its gate

The long PMOS feedback device gave 66 e at tt. Its gate is 0.15 um wide, and the narrow-width
effect makes it about five times stronger than its 4 um bias diode, so it measured 0.28 Gohm
near zero instead of 1.4 Gohm. Making the channel five times longer reached 1.4 Gohm and cut
its channel noise to 28 e, but the group rose to 68 e. The longer gate added induced gate noise
(igig in the kit's PSP model, 61 e), and the gate capacitance coupled the shot noise of the
5 nA VB_FB bias into IN (a further 34 e in the bias group). A 5 pF capacitor on VB_FB removed
the coupled bias noise, but with the gate held still the induced gate noise of the long channel
grew to 72 e.

Fix: the channel is 80 um long (0.6 Gohm) with 5 pF on VB_FB inside the core, which is the
minimum of channel and induced gate noise, 51 e at tt and 45 to 60 e over the corners. A lower
figure needs the device deeper in weak inversion at the same resistance, so that a shorter
channel carries less gate charge. That needs a VB_FB about 0.1 V closer to the source, for
example a wider or lower-current bias diode in the bias block.
