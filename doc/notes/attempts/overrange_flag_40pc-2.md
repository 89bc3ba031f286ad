# overrange_flag_40pc, attempt 2

Figure before: with the kit's analog pad on IN, the `overrange` bench flags the 40 pC event
at ff_cold only (attempt 1), because the pad's diode takes the charge before the input clamp
conducts and the reset width does not separate 40 pC from 20.56 pC.

Change (built on a branch of its own, not in the channel): an over-range detector in the CSP
block on a capacitive tap of IN. Four equal 50 fF units, two from IN to a divider node and
two from it to VSS, copy about 0.48 of the rise of IN, with only capacitor plates on IN. A
PMOS in its own well, source on the divider node, gate one replica drop under a tap at 7/16
of VDD on a string of 16 equal rhigh units, charges a 25 fF node that pulls the clamp's sense
node low for about 0.5 us, so CLAMP and the PILEUP latch follow as for the clamp. IN trips at
its idle level plus about 0.95 VDD: 3.79 V at tt, 3.50 V at ss_hot, 3.53 V at ss_cold and
about 4.12 V at ff_cold (detector alone).

Result (`overrange` with the pad, schematic): flagged_40pc, flagged_pileup, clean_unflagged
and idle_end met at tt, ss_hot and ss_cold. At ff_cold the channel with the pad found no
operating point, with or without the detector, because the pad pushes current into IN there
and nothing in that channel could sink it. `residual` and `linearity` at tt and ss_cold kept
their rows and CLAMP stayed low on 20 pC events and on 20.2 pC behind 0.56 pC. The ENC at tt
rose from 122 e to 126 e (without the pad), and the detector draws about 1.1 uA.

Not kept in this revision: the pad is not yet in the fixture, where the rows are judged, and
the detector adds about 20 devices to every channel bench, which the run's ceiling of 120
core-minutes cannot carry with the leakage compensator. A clamped event also leaves the
divider node 50 to 90 mV under VSS 25 us later, which raises the next trip by 0.1 to 0.2 V.
