# Slow loop running through power-on

The compensator's slow loop was first gated by its own LHOLD line from the control block,
low only in idle. To save that logic, the tail switch was moved to HOLD, which is low during
power-on too. The slow loop then ran during PON and the acquisition window, while CSP_OUT is
far from the replica, and `leakage` at ff_cold stopped at the end of PON (25.4 us, timestep
too small at node ibias).

Fix: two more switches in series with the tail, on PON and on ACQ, so the tail runs only when
HOLD, PON and ACQ are all low. `leakage` at ff_cold then reads 3.3 mV, as with LHOLD.

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
