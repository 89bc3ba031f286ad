# leakage_compensator, attempt 1

Figure before: no compensator. With a DC current into the detector node in `startup`,
CSP_OUT moves 18 mV in the 20 us before the event at 1 nA and 93 mV at 5 nA, and at 20 nA
SAT and PILEUP stay high in idle at tt.

Change: a cascoded NMOS sink on IN (n+ drain, 1 Mohm of source degeneration) with its gate
held on 10 pF behind 0.3 Mohm, set by a degenerated OTA on CSP_OUT against the V_Q replica in
an acquisition window after the power-on one-shot (RST held off), then trimmed in idle by a
slow PMOS OTA with a tail of about 20 pA copied from the feedback device. The window is about
30 us (5.4 pF in the control block), after the loop's tail was found to settle in about
25 us at ss_cold.

Result, before the fast-reset mode (`leakage`, 100 nA from the end of the supply ramp, event
at 100 us, schematic): the idle CSP output sat 0.12 mV from the replica at ss_cold and 1.0 mV
at ss_hot, and the 10 pC event read 0.934 and 0.920 V; with the 20 us window, 0.3 mV and
4.7 mV at tt and ff_cold, and 0.9994 and 1.0895 V. `startup` and `channel` kept their rows
at the corners run.

Merged with the fast-reset mode, the fixture found no operating point at ss_cold from any
guess. Adding either the FAST comparator or the control block with the reset-width timer to
the compensator was enough to stop it. Not kept.
