# Replica buffer ringing after an event

The first op-amp replica buffer had an output PMOS of 4 um by 4 um, a 0.5 pF Miller capacitor
and 0.5 pF on each ladder tap. At 1.4 uA the output device gave only about 8 uS, which put the
second pole near the unity-gain frequency, and the loop had 4 deg of phase margin at tt. The
comparator pairs kick the taps at every event, and the ladder top then rang at about 3 MHz,
by a few hundred mV during the reset, and a 20 pC reset ended 260 mV low at tt.

Fix: a wide, short output PMOS (8 um by 1 um), a 1 pF Miller capacitor in series with a
71 kohm nulling resistor (ten ladder units), and no capacitor on the release tap. The phase
margin is 85 deg or more at the four corners. The ladder top still moves when the comparators
switch (by up to 8 mV at tt), but it no longer rings, and it is 2 mV high when OUT crosses the
release tap. The release tap itself is pulled about 7 mV up by the release pair as OUT nears it,
which the choice of tap absorbs.
