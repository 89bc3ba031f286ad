# Release threshold sagging at the ss corners

The first comparator copied VQ_REP onto its threshold ladder through an NMOS follower, whose
gate must sit near V_Q + V_GS. At ss and -20 C that is about 3.2 V, which a 3.0 V supply does
not give, so the ladder top sat 270 mV under the replica. The ladder was also made of three
rhigh pieces of 29, 462 and 264 um, and the fixed head resistance of each piece moved the
ratio with corner. The release threshold lay 203 mV (ss_hot) and 339 mV (ss_cold) under the
baseline instead of about 80 mV, and the reset ended 86 mV and 233 mV low.

Fix: the replica buffer is an NMOS pair near 2 V with a PMOS common-source output, and the
ladder is 200 equal rhigh units. At ss_cold every analog device of the comparator keeps at
least 0.5 V of drain-source voltage above its saturation voltage, and the ladder top follows
the replica within 1 mV at every corner.

The ladder was later cut to 33 equal units (w=1u l=30u) with the release tap one unit under
the top, the same 3.0 %, and the trip threshold moved to arms of its own (see the note on
the trip threshold); the fewer devices save run time. The landing moved by about 3 mV
(deadtime, every corner, in the sign-off run of the README).
