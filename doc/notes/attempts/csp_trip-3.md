# csp_trip, attempt 3

Figure before: 1.09 pC at ff_cold against 1.2 pC (tt 1.26, ss_hot 1.42, ss_cold 1.50 pC),
with the trip tap at 35 % of the buffered V_Q replica (attempts 1 and 2).

Analysis: the trip charge is C_F (V_Q - VTRIP). From the operating points and the 0.3 pC
steps of csp_range, C_F with its parasitics is 0.915 pF at ff_cold, 1.019 pF at tt and
1.114 to 1.118 pF at ss_hot and ss_cold, and V_Q is 1.826, 1.904, 1.962 and 2.066 V. A step
below V_Q that is a fixed ratio of V_Q scales both ends together (ratio 1.38). A constant step
would leave only the 1.22 of C_F, but the channel has no reference that holds within the
+-4 % that this leaves; the V_GS of a diode spreads by +-6 % and an rhigh resistor by +-25 %.
What does move against C_F in the locked corners is the supply: 3.6 V where the capacitors
are at bcs and 3.0 V where they are at wcs. At ff_cold the step is also capped by the output
floor (0.358 V): VTRIP must stay above it, and the swing from V_Q to the floor holds only
1.34 pC of a 0.915 pF C_F there.

Change: VTRIP is now a tap of the V_Q replica (2 over 3 units of a 544 kohm rhigh unit,
w=1u l=400u) that a current of (VDD - V_GS)/5 units pulls down, so that
V_Q - VTRIP = 0.40 V_Q + 0.24 (VDD - V_GS). The current comes from a 5-unit arm from VDD
into an NMOS diode, and an equal NMOS unit sinks it from the tap. The ladder under the
replica keeps only the release tap. (A first version of the same circuit used 8, 12 and 21
units of 136 kohm, coefficient 0.229, and gave 1.375, 1.470, 1.498 and 1.271 pC at tt,
ss_hot, ss_cold and ff_cold; the longer unit needs a quarter of the devices.)

Result (csp_range on the schematic with the extracted core, `signoff sim` one run a corner):
trip 1.405 pC at tt, 1.498 pC at ss_hot, 1.525 pC at ss_cold and 1.302 pC at ff_cold; the
1.2 pC step is linear within 0.016 to 0.088 %. Met at every locked corner, 75 fC inside the
window at its closest (ss_cold). At ff_cold VTRIP sits 0.41 V above VSS, 54 mV above the
output floor (operating point of `make nodeset`), so the trip comes 40 fC before the CSP
saturates; a smaller supply term would give that margin back at the cost of the upper end.

At the crossings (make crossings, "heiboost channel: crossing run record", sections 2 and 3)
the trip is 1.24, 1.16, 1.29, 1.51 and 1.22 pC at ss_cold_bcs, ff_hot_low, ss_bcs, ff_wcs
and ss_hot_bcs; only ff_hot_low misses. With the first version they were 1.219, 1.135,
1.267, 1.478 and 1.194 pC. At 3.0 V with capacitors at bcs the supply term no longer makes
up for C_F, and at ff_hot_low the output swing from V_Q (1.716 V) to the floor (0.478 V) holds only
1.13 pC of a 0.915 pF C_F, so no threshold can give 1.2 pC there; it would take a higher
V_Q or a lower floor.
