# Leakage compensator not yet in the channel

A detector leakage compensator was designed for 0 to 100 nA into IN: a cascoded NMOS sink on
IN (n+ drain, about 2 fF) with 1 Mohm of source degeneration, its gate held on 10 pF behind
0.3 Mohm, set by a fast degenerated OTA on CSP_OUT against the V_Q replica in a window of about
22 us after the power-on one-shot (RST held off meanwhile), and then by a slow PMOS OTA with a
tail of about 20 pA copied from the feedback device, gated off outside idle. The fixture held
the window open for the operating point, so that the loop set the sink to the DC input current.

With 100 nA from the end of the supply ramp (`leakage`, power-up with no initial conditions,
event at 100 us), the idle CSP output sat 0.3, 5.7 and 4.7 mV from the V_Q replica at tt,
ss_hot and ff_cold, and the 10 pC event read 0.9994, 0.9203 and 1.0895 V. At ss_cold it sat
42 mV low: the loop's tail decays with about 3 us there (the degeneration resistor is larger
when cold), and when the 20 us window closed the gate was still 10 mV above the hold
capacitor. A window of about 30 us (5.4 pF) brought ss_cold to 0.12 mV and ss_hot to 1.0 mV,
with the 10 pC event at 0.934 and 0.920 V; tt and ff_cold were not rerun with it. `startup`
(0 nA) and `channel` kept their rows at the corners run.

Merged with the fast-reset mode, the channel found no operating point at ss_cold from any
guess (`make nodeset`; transient operating point stopped at node ibias). Each of the FAST
comparator (the switched release taps) and the control block with the over-range timer
stopped it on its own when added to the compensator, while the compensator with the FAST
sink reference alone converged. The compensator therefore stays out of the channel until
the operating point holds at every corner, and the leakage bench and its rows wait for it.

A second merge made the channel's operating point at ss_cold converge, by keeping the fast
loop's amplifier biased outside the window (see the note on the operating point at ss_cold),
and met the leakage rows at every corner, but the whole run then passed its ceiling of 120
core-minutes. The compensator therefore stays out of the channel (attempt record
leakage_compensator-2).
