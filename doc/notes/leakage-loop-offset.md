# Acquisition loop settled with CSP_OUT off the replica

In the first compensator the fast loop drove the sink's gate up while CSP_OUT sat above V_Q,
so with no leakage the gate went to 0.7 V and the sink drew about 0.5 nA. The output mirror's
NMOS, l = 1 um, worked at 0.06 V of drain voltage under its cascode on 0.66 V against 0.6 V on
its diode, and with the degenerated pair's 1 uS every percent of branch mismatch is 10 mV at
the input.

Fix: every mirror of the fast loop is a low-voltage cascode mirror (NMOS cascodes on a 0.9 V
diode, PMOS cascodes on VDD - 1.3 V), so both output branches see the drain voltages of their
diodes, and the gate still falls to about 0.2 V at tt.

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
