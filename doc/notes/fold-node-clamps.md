# Fold node lifted when one input device is cut off

With most of the current in the input pair, the 293 uA tail is larger than a 167 uA folding
sink. In a 20 pC event IN rises to 3.6 V and cuts off the input device, so the reference side
carries the whole tail, its fold node rises to the tail and the tail node goes to VDD. The
reference device's gate capacitance then lifted VREF_IN by 0.3 V for 8 us, its filter device
discharged it, and VREF_IN came back 2.9 mV low. IN followed, and the sink removed about 21 fC
more than the event brought (csp_lost at ss_cold). The same mechanism is described in the
earlier note on VREF_IN pumped by the tail.

Fix: a PMOS on each fold node, gate on VSS and well on TAIL, takes the excess of the tail over
the sink when the fold node reaches about 1.3 V. The well on TAIL raises its threshold at idle,
so it leaks below 2 nA at every corner. VREF_IN now returns within 0.05 mV.
