# VREF_IN pumped by the input pair during a reset

A 20 pC event left the CSP input 28 mV below its idle level after the reset, so the sink
removed about 0.18 pC more than the event brought. The input device turned off, the whole
250 uA tail flowed into the reference side, whose folding sink took only 150 uA, so the fold
node rose, the tail source left saturation and the tail node went to VDD. The reference
device's gate capacitance pushed VREF_IN up by 0.6 V, the filter PMOS then conducted
exponentially and discharged it, and VREF_IN came back 28 mV low with a 7 ms time constant.

Fix: the tail is 150 uA and each folding sink 175 uA, so one side can take the whole tail
without lifting its fold node. VREF_IN now returns to within 0.1 mV and the charge lost from
IN at 20 pC is below 2 fC (csp_lost at tt).
