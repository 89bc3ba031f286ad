# Charge lost from IN at ss_cold

The csp_lost bench computes the charge lost as Q + C_F*(V1 - V0) minus the charge carried by
the input sink, with C_F = 1 pF. Two terms in this figure are not charge lost from IN.

At the wcs capacitor corner C_F is 1.10 pF. The first reset at ss_cold ends 0.245 V below the
idle output, so the balance is off by 0.1 pF * 0.245 V = 24.5 fC at 2 pC. With the corner's C_F
the loss is 0.8 fC. The landing of the reset is set by the comparator's release.

The 10 ns event pulse is integrated with a charge error of about 0.06 % at reltol = 1e-4: the
charge through the 50 ohm detector resistor is 20.013 pC for a 20 pC pulse at tt and ss_cold,
and the sink removes the same charge within 1 fC. At reltol = 1e-5 the error falls to
0.001 %, and the 20 pC figure at ss_cold from 11.9 fC to 6 fC.

The self-cutting series switch carries about 5 fC into its source node while IN rises and the
same charge back when IN settles, so its net share is below 1 fC. A balance against the charge
through the detector resistor and the corner's C_F would measure the loss itself.
