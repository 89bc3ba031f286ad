# Hold capacitor caught up too slowly

With 1 uS, 2 Mohm and 10 pF, the acquisition loop at 100 nA held CSP_OUT 0.4 V low through
the proportional path while the hold capacitor followed with R_Z C_H, about 36 us, so the
window closed with the gate at 0.35 V instead of 0.8 V and CSP_OUT ran down into resets. The
trim node, tied to the gate during the window, had also put its 5 pF straight on the gate and
taken most of the proportional current.

Fix: the trim node follows the hold capacitor, not the gate, and is 1 pF. The pair is
degenerated to about 8 uS with 2 uA a side and R_Z is 0.3 Mohm, so R_Z C_H is 3 us and the
hold capacitor slews at 0.2 V/us. At 100 nA CSP_OUT now dips 0.29 V and is within 1 mV of
the replica 15 us after PON.

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
