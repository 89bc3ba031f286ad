# csp_trip, attempt 2

Figure before: 1.09 pC at ff_cold against 1.2 pC, with the trip tap 70 of 200 ladder units
above VSS (attempt 1).

Change: the trip comparator was moved to the tap 60 units above VSS (30 % of the replica),
which asks about 8 % more charge for a trip at every corner.

Result: 1.17 pC at ff_cold and 1.61 pC at ss_cold (csp_range on the schematic with the
extracted core), so both ends of the window are now missed, and the output floor at ss_cold
(0.37 V) comes within 0.25 V of the trip. The tap was put back at 70 units. This confirms the
analysis of attempt 1: the trip charge from ff_cold to ss_cold spans a ratio of 1.38, larger
than the window's 1.33, and a tap on a ratio to V_Q only scales both ends together. A
threshold whose step below V_Q falls as V_Q and C_F rise would need a reference that the
channel does not have (it has no bandgap).
