# The kit's analog pad on IN

`sg13g2_IOPadAnalog` was put on IN in the fixture and in the power-up benches, with IOVDD on
VDD, IN on the pad's own terminal and the secondary-protection output tied to IN as well
(left open, that node hangs on two reverse diodes and stopped the supply ramp at ss_hot).

The pad leaks. With IN held at 0.65 V, the pad alone draws 0.14 nA out of IN at tt, 0.50 nA at
ss_hot and 0.02 nA at ss_cold, and pushes 0.14 nA into IN at ff_cold, 0.85 nA at ff, 3.0 V,
85 C and 1.6 nA at ff, 3.6 V, 85 C with wcs passives (operating points of the pad alone).

Current drawn out of IN can only be returned through the DC feedback, whose pseudo-resistor
carries it with CSP_OUT 57 mV above V_Q at tt and 150 mV at ss_hot. The release comparator
stops the reset at a tap of the V_Q replica, so a 20 pC reset lands 58 mV under the pre-event
baseline at tt and the dead time reaches 14 us (the 50 mV window is entered only by the slow
drift back, `deadtime` with the pad). At ss_hot `startup` drifts 8.3 mV over 80 to 99 us,
because the feedback takes about 0.3 ms to build that offset after the power-on switch opens.
Current pushed into IN stops the operating point at ff_cold unless a leakage compensator
carries it. The pad also raises the ENC at tt from 122 e to 155 e (its junction capacitance
and the shot noise of its leakage, `noise` with the pad added), and with the pad a 40 pC event
is not flagged at tt, ss_hot and ss_cold (see the note on over-range detection with the pad).

Fix, not yet built: the pad lands together with a compensator that can also return current
to IN, or with a release reference that follows the held baseline instead of the V_Q replica,
and a detector of the pad's conduction for the over-range flag. Until then the benches run
without the pad, and the item stays on the pending list.
