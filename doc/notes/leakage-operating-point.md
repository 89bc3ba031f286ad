# No operating point at ss_cold with the compensator

With the leakage compensator in the channel, the fixture found no operating point at ss_cold
(gmin stepping, source stepping and the transient operating point all failed, every node at
NaN), from any guess, with any hold of ACQ, LHOLD and the held gate, and with rshunt, gmin,
pivtol or iteration limits changed. The compensator alone, on fixed sources, converged only
through the transient operating point, at every temperature.

Cause: outside the acquisition window the fast loop's tails were switched off. Its cascoded
mirrors, the output stage's inner nodes and the tail nodes then carried only leakage, and
at ss_cold the Newton iteration could not settle them. Each of these groups stopped the
operating point on its own once the held gate had a path.

Fix: the fast loop's tails are never switched, so its amplifier stays biased (4 uA), and
only the output cascodes that reach the held gate are switched with ACQ. The fixture holds
ACQ low and the gate at VSS (HOLD is held low with the other control lines), and `make
nodeset` writes guesses for the compensator's nodes too. The channel then finds its operating
point at ss_cold.

The compensator is not in the channel of this revision (attempt record leakage_compensator-2).
