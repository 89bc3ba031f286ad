# Slow transients from switched reference units

The first fast-reset bias put a PMOS switch in series with the drain of each added reference
unit. Between resets the node between unit and switch was held only by leakage, and the
deadtime bench took 42 s of CPU time over its first 15 µs instead of 29 s.

Fix: the added units are switched at their gates (passed the bias gate in FAST, pulled to
VDD otherwise), and their drains sit on SREF and SCAS. Every node is then driven in both
modes, and the same 15 µs take 28 s.
