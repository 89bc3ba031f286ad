# Held gate walked after the window

At the end of the acquisition window only the fast loop's tail was switched off. The mirror
nodes of the output branches then decayed for tens of microseconds, and their falling pA
currents, which do not cancel between the one-stage and the two-stage branch, moved the held
gate by about 1 mV. At 100 nA that is 0.4 nA of error, and CSP_OUT fell 0.35 mV/us, 17 mV
by the event.

Fix: outside the window both output cascodes are cut off (NMOS cascode gate to VSS, PMOS
cascode gate to VDD). Their overlap charges step in opposite directions and largely cancel.
CSP_OUT then moved 0.2 mV between the end of the window and the event at tt. The amplifier
itself was later kept biased outside the window (see the note on the operating point at
ss_cold).

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
