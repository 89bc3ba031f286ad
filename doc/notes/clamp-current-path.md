# Input clamp limited by its sense diode

The first clamp returned its current through the follower PMOS into an NMOS sense diode of
W/L = 4. At 40 pC the clamp must carry about 2 mA for 10 ns, and the diode's voltage ate the
follower's headroom, so IN reached 6.6 V. At 85 C the clamp also conducted from 3.4 V, below
the 3.7 V that a 20.56 pC event reached with the first, small input pair.

Fix: the follower drains straight to VSS and a 1/100 copy of it feeds the sense diode. The
input pair is larger (gate near a third of the detector), which lowers the in-range peak of
IN, and the clamp reference is about 0.15 V higher.
