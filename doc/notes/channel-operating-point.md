# Channel operating point

Every block converged on its own, but the whole channel's operating point failed: gmin
stepping, source stepping and the transient fallback all stopped, with NaN in the TAC. The
cause is the reset loop, closed at DC through the comparator, the control logic and the
sinks. A partly asserted RST draws up to 2 uA from IN, while the DC feedback resistor
saturates at 50 pA, so the loop gain near the iteration's guesses is about 1e5 and Newton
iteration from an all-zero guess diverges. The TAC then sees intermediate reset levels.

Fix: the channel benches seed the idle state with .nodeset (SAT and RST low, TAC_RST high,
CSP_OUT at 2 V, IN at 0.7 V), and the configuration runs ngspice with noopiter, which starts
from gmin stepping. The converged state is the idle state, the only DC solution of the loop.
Nodesets only seed the iteration and constrain nothing.
