# Channel operating point

Every block converged on its own, but the whole channel's operating point failed: gmin
stepping, source stepping and the transient fallback all stopped, with NaN in the TAC. Two
causes were found.

The reset loop is closed at DC through the comparator, the control logic and the sinks. A
partly asserted RST draws up to 2 uA from IN, while the DC feedback resistor saturates at
about 20 pA, so the loop gain near the iteration's guesses is about 1e5 and Newton iteration
from an all-zero guess diverges. Seeding the idle state with .nodeset was not enough once the
amplifier was resized.

The TAC's op-amp inputs were switched by non-overlapping phases, so for a TAC_RST between the
rails both inputs floated.

Fix: the TAC's input switches follow TAC_RST and its complement directly, so no input floats.
The channel benches hold the control lines at their idle levels for the operating point only
(.ic without uic, released when the transient starts), and ngspice runs with noopiter, which
starts from gmin stepping. The idle state is the one DC solution of the control logic, so the
held values are the values that the logic drives. The noise bench has no transient, so it
wires the blocks itself with the control lines held by the bench.
