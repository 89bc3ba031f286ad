# Trip threshold outside its window at ff_cold

The trip comparator first compared CSP_OUT with a fixed tap (35 %) of the buffered V_Q
replica. The trip charge is C_F (V_Q - VTRIP), and at ff_cold C_F with its parasitics is
0.915 pF and V_Q 1.826 V, both low, while at ss_cold they are 1.118 pF and 2.066 V. A ratio
of V_Q scales with V_Q, so the two ends of the trip moved together by a factor of 1.38
against the 1.33 of the 1.2 to 1.6 pC window: 1.09 pC at ff_cold, 1.50 pC at ss_cold
(csp_range, schematic with the extracted core).

Cause: no term of the threshold moved against C_F.

Fix: VTRIP is a tap of the replica pulled down by a current (VDD - V_GS)/R from a resistor
arm into an NMOS diode, mirrored by an equal NMOS unit. In the locked corners the supply is
3.6 V where the capacitors are at bcs and 3.0 V where they are at wcs, so the step from V_Q
to VTRIP grows where C_F is low. Every resistor of the arms is one rhigh unit. The trip now
lies between 1.30 and 1.53 pC at the four locked corners; the crossings with a low supply
and bcs capacitors still fall under 1.2 pC, see the attempt record of csp_trip.
