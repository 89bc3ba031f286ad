# csp_trip, attempt 4

Figure before: met at the four locked corners (1.30 to 1.52 pC), but 1.16 pC at ff_hot_low
and 1.63 and 1.66 pC at 3.6 V with wcs capacitors (tt 27 C and ss 85 C), with
V_Q - VTRIP = 0.40 V_Q + 0.24 (VDD - V_GS) (attempt 3).

Analysis: from the slope of the slow ramp in csp_range, C_F with its parasitics is 0.906 pF
with bcs capacitors and 1.106 pF with wcs ones, and the comparator adds 12 to 30 fC to
C_F (V_Q - VTRIP). The window therefore needs 1.311 V <= V_Q - VTRIP <= 1.419 V at every
corner, +-4 % whatever the supply, temperature, process and resistor corner. The resistor
and capacitor corners are independent libraries, so a drop on an absolute resistor (rhigh
+-25 % and -2300 ppm/K, rppd +-10 %) cannot stand in for C_F either. The best linear
combination of V_Q, VDD, an NMOS V_GS and a 10 uA drop on rppd, fitted to the eleven corners
and crossings with each resistor corner allowed at each of them, still misses the window by
53 fC, and by 25 fC with V_Q raised by 0.15 V. A step of that accuracy needs a bandgap. The
substrate PNP of the kit (pnpMPA, level-1 model with no self-heating, saturation current
+-13 % between hbt corners) gives one without an amplifier.
The step must also fit the swing. At ff_hot_low V_Q - floor is 1.238 V and at ff_wcs
1.379 V, both below 1.311 V plus a margin, so V_Q must rise by about 0.2 V. The CSP output's own
ceiling (IN 2 mV below idle under a falling input current) is 2.74 V at ss_cold, 0.68 V
above V_Q, so the rise fits.

Change:
- Trip threshold: a current-mode bandgap (PNP units 1 and 8, R1 one rhigh unit of
  w=1u l=80u, R2 nine units in each branch, NMOS equalizer pair, PMOS mirror) sets
  I = V_BE/R2 + (kT/q) ln 8 / R1, about 1.2 uA at tt. A copy of I is sunk from VTRIP, and ten
  units hang VTRIP from the buffered replica, so V_Q - VTRIP = I R_T, a ratio of unit counts
  times V_BE and kT/q. A start-up device pulls the mirror on from zero current, and 40 nA
  into the emitter of the single PNP lifts the loop out of the state where both branches
  carry current through R2 alone; it reaches its step within 10 us of the supply.
- The level-shift follower (csp) and its replica (bias) are 1.4 um by 28 um instead of 2 um
  by 20 um, which raises V_Q by 0.19 to 0.21 V.

V_Q - VTRIP at the operating point is 1.365 to 1.379 V over all eleven corners (comparator
alone, replica fixed at 1.9 V).

Result (csp_range, `signoff sim signoff/heiboost.toml` at the locked corners and
`signoff sim crossings/crossings.toml` at the crossings, one run a corner):

| Corner | Devices, supply, temperature, passives | Trip before, pC | Trip, pC | 1.2 pC step error, % |
|---|---|---|---|---|
| tt | tt, 3.3 V, 27 C, typical | 1.405 | 1.401 | 0.074 |
| ss_hot | ss, 3.0 V, 85 C, wcs | 1.498 | 1.541 | 0.014 |
| ss_cold | ss, 3.0 V, -20 C, wcs | 1.525 | 1.537 | 0.084 |
| ff_cold | ff, 3.6 V, -20 C, bcs | 1.302 | 1.262 | 0.092 |
| ss_cold_bcs | ss, 3.0 V, -20 C, bcs | 1.241 | 1.257 | 0.102 |
| ff_hot_low | ff, 3.0 V, 85 C, bcs | 1.161 | 1.271 | 0.061 |
| ss_bcs | ss, 3.3 V, 27 C, bcs | 1.292 | 1.262 | 0.073 |
| ff_wcs | ff, 3.3 V, 27 C, wcs | 1.513 | 1.541 | 0.068 |
| ss_hot_bcs | ss, 3.0 V, 85 C, bcs | 1.217 | 1.264 | 0.109 |
| tt_high_wcs | tt, 3.6 V, 27 C, wcs | 1.631 | 1.544 | 0.074 |
| ss_hot_high_wcs | ss, 3.6 V, 85 C, wcs | 1.663 | 1.546 | 0.040 |

Before, the 1.2 pC step tripped at ff_hot_low and was linear within 0.016 to 0.105 %
elsewhere. Every corner and crossing now lies in the window, 54 fC inside it at the closest
(ss_hot_high_wcs) and 57 fC at the low end (ss_cold_bcs), against about 54 fC at best for a
step that does not depend on the corner. At three locked corners the trip is closer to an
edge than before (ff_cold 62 fC against 102 fC, ss_hot 59 against 102 fC, ss_cold 63
against 75 fC), because the old supply term moved the threshold with the capacitors only
where the locked corners pair them. At ff_hot_low VTRIP sits 70 mV above the output floor.
Under ten mismatch samples at tt (csp_range with the kit's mismatch models) the trip spreads
from 1.359 to 1.426 pC with a standard deviation of 21 fC, against 1.373 to 1.442 pC and
20 fC for the supply-term threshold with the same seeds. The bandgap's own step varies by
1.0 % (30 samples of the comparator alone), and no group of devices dominates it: four
times the area of the equalizer pair, the PMOS mirror or the sink mirror alone brings it
to 0.95, 0.91 and 0.83 %.

Side effects: the release tap is one unit of the 33-unit ladder (3.0 %) under the replica,
so the higher V_Q moves it about 6 mV further down, and the reset lands about 6 mV lower
(deadtime, landing 1 us after a 20 pC reset):

| Corner | Landing before, mV | Landing, mV |
|---|---|---|
| tt | -4.8 | -11.2 |
| ss_hot | -7.9 | -15.4 |
| ss_cold | -14.2 | -20.5 |
| ff_cold | -0.9 | -6.6 |

Under ten mismatch samples at tt the landing spreads from -21.4 to -1.9 mV (before -13.4 to
+1.2 mV). The same ten samples at ss_cold, which no row asks for, spread from -30.8 to
-11.5 mV with 6 beyond -25 mV (before -22.5 to -8.4 mV), and at ss_hot from -26.1 to
-5.9 mV with 2 beyond. With a release ladder of 37 units instead of 33 (tap 2.7 %) the
landing is -4.2 mV at tt and -13.1 mV at ss_cold again, and -16.5 to -3.3 mV under the ten
samples at tt; the release ladder is not changed in this revision.

Every other row run at tt stays where it was: the channel's 10 pC figure (0.999 V, and
0.933 V at ss_cold), TAC INL 0.007 % FS, ENC 122 e, charge lost 0.7 to 1.5 fC, residual
0.014 %, CSP phase margin 68.1 deg, the TAC and baseline rows, TEST return, self-test and
the channel model (agreement 0.043 % at 10 pC). The power-up bench
reaches idle at tt, ss_hot, ss_cold and ff_cold, and the static power at tt is 1.542 mW
(1.53 mW before).

Not kept. Merged with the rest of this revision, the substrate PNP of the bandgap stopped the
channel's operating point: at ss_hot in the fixture (`make nodeset`, transient operating
point at the PNP) and at ss_cold in `selftest` and `test_return`. The comparator keeps the
trip threshold of attempt 3, and `crossing_csp_trip` stays open with the figures above.
