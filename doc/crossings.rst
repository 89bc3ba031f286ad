.. ============================================================================
.. crossings.rst  Block benches at the crossings of the ranges
.. ============================================================================

=====================================
heiboost channel: crossing run record
=====================================

1. Corners
==========

The locked corners pair slow devices with a low supply and worst-case passives, and fast
devices with a high supply and best-case passives. The crossings below pair them the other
way, as the specification's ranges allow. They are the corners of ``crossings/crossings.toml``,
run by ``make crossings`` outside CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - -20 C
     - bcs
   * - ff_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 3.3 V
     - 27 C
     - bcs
   * - ff_wcs
     - ff
     - 3.3 V
     - 27 C
     - wcs
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 85 C
     - bcs

2. Results
==========

The figures come from one ``make crossings`` run of this revision (``signoff run
crossings/crossings.toml``, 120 s of wall time and 12 core-minutes), with every block
simulated from its schematic and the CSP core from its extracted layout. Each block's
shortest bench was run: ``channel`` (ctrl and the whole channel), ``deadtime`` and
``csp_range`` (comparator and CSP), ``csp_loop``, ``tac_loop`` and ``tac_range`` (TAC),
``baseline_step`` and ``startup`` (ctrl's power-on and the bias block). The channel benches
start from the operating-point guesses of ``make nodeset`` chosen by the supply, and
``csp_range`` from its own guesses at tt. The table gives each row at each crossing; a
missed figure is in bold.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_bcs
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - ss_hot_bcs
   * - TAC flat top at 10 pC
     - 0.85 to 1.15 V
     - 1.086
     - 1.083
     - 1.080
     - 0.936
     - 1.076
   * - TAC_RST edges
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Transfer, us
     - 0.5 to 2
     - 0.60
     - 0.71
     - 0.72
     - 0.86
     - 0.72
   * - Flat top, us
     - 2 or more
     - 2.30
     - 2.72
     - 2.75
     - 3.31
     - 2.76
   * - Dead time after 20 pC, us
     - 15
     - 8.98
     - 8.98
     - 8.98
     - 8.81
     - 9.13
   * - Reset landing, mV
     - 25
     - -5.1
     - +5.3
     - -1.3
     - -6.8
     - +2.7
   * - CSP trip, pC
     - 1.2 to 1.6
     - 1.24
     - **1.16**
     - 1.29
     - 1.51
     - 1.22
   * - CSP step of 1.2 pC against 4 x 0.3 pC
     - 1 %
     - 0.10 %
     - **tripped**
     - 0.07 %
     - 0.07 %
     - 0.11 %
   * - CSP loop phase margin, deg
     - 45
     - 68.7
     - 70.0
     - 69.0
     - 67.4
     - 69.4
   * - TAC loop phase margin, deg
     - 45
     - 65.7
     - 64.3
     - 65.1
     - 69.0
     - 64.8
   * - TAC headroom at 20 pC, V
     - 0.3
     - 0.49
     - 0.47
     - 0.79
     - 1.18
     - 0.48
   * - Summing node on the 20.56 pC flat top, mV
     - 5
     - 1.5
     - 2.2
     - 1.7
     - 1.8
     - 2.0
   * - Baseline X 150 us after a 0.56 V fall, mV
     - 5
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
     - < 0.001
   * - Baseline hold error, mV
     - 5
     - 2.3
     - 2.2
     - 2.3
     - 1.8
     - 2.4
   * - Power-on one-shot, us
     - 20 to 50
     - 23.0
     - 25.8
     - 26.3
     - 30.7
     - 26.4
   * - Idle from 0 V, then 10 pC at 100 us
     - idle, 0.85 to 1.15 V
     - 1.085
     - 1.083
     - 1.080
     - 0.936
     - 1.076

3. Cases missed
===============

One case misses: at ff_hot_low (ff devices, 3.0 V, 85 C, capacitors at bcs) the CSP trip
is 1.16 pC, so the 1.2 pC linearity step trips there too. There C_F with its parasitics is
about 0.915 pF and the output swings only from V_Q (1.716 V) down to its floor (0.478 V),
which holds about 1.13 pC, so no threshold above the floor gives 1.2 pC; it would take a
higher V_Q or a lower floor. The trip threshold's supply term, which keeps the trip inside
its window at the locked corners, works against it at 3.0 V with bcs capacitors. The case
stands in the pending list as ``crossing_csp_trip`` and in the attempt record of csp_trip.
The TAC output keeps 0.47 V or more below VDD at the crossing that finding R3 names (ss,
3.0 V, 85 C, capacitors at bcs), and every other row holds at every crossing.

The first run of this revision found no operating point for ``csp_range`` at ff_hot_low
(gmin and source stepping failed). Without noopiter the same deck failed at tt instead, and
guesses for its sixteen main nodes gave a wrong operating point at ff_hot_low (a trip of
1.78 pC). With the guesses of every node from its own tt operating point it converged at
the four locked corners (the sign-off run of README section 1) and at the five crossings.

4. Crossings with a high supply and wcs passives
================================================

``crossings/crossings.toml`` now also holds tt at 3.6 V and 27 C and ss at 3.6 V and 85 C,
both with the passives at wcs (``tt_high_wcs`` and ``ss_hot_high_wcs``), where the trip
threshold's supply term meets a large C_F. Only ``csp_range`` was run there, with ``signoff
sim crossings/crossings.toml csp_range`` on the trip circuit of this revision, one run a
corner, before the fast-reset mode was merged (at the four locked corners those runs and the
sign-off run of this revision agree within 1 fC): the trip is 1.631 pC at tt_high_wcs and 1.663 pC at ss_hot_high_wcs against 1.6 pC.
Both cases join ``crossing_csp_trip``. The whole ``make crossings`` was not run on this
revision.

5. Detector leakage of 20 nA
============================

The channel with the leakage compensator of attempt record leakage_compensator-2, which is not
in the channel of this revision, was run once outside CI with 20 nA into the detector node
from the end of the supply ramp, at tt and ss_hot (schematic blocks with the extracted core,
one run a corner, on copies of its ``leakage`` bench with the current set to 20 nA and with a
20 pC event at 100 us in place of 10 pC; the dead time and the landing are measured as in
``deadtime``, against the idle level before the event). The figures are given in the table
below, beside those of the same design's benches without leakage.

==================================== =========== =========== ==================================
Figure                               tt          ss_hot      without leakage (tt, ss_hot)
==================================== =========== =========== ==================================
idle CSP_OUT against the V_Q replica 2.9 mV      7.6 mV      (``leakage`` at 100 nA: 1.6, 1.0 mV)
10 pC event, TAC flat top            0.9995 V    0.9206 V    0.9994 V, 0.9205 V (``channel``)
dead time after 20 pC                8.90 us     9.14 us     8.90 us, 9.13 us (``deadtime``)
landing 1 us after the reset         +1.3 mV     +4.1 mV     -1.3 mV, -3.5 mV (``deadtime``)
==================================== =========== =========== ==================================

The idle shift at 20 nA is larger than at 100 nA because the sink's transconductance, and with
it the acquisition loop's gain, falls with its current. The ``residual`` figures with 20 nA
were not run: a copy of the fixture that acquires the compensator in the operating point (ACQ
held high) found no operating point at tt for seven of ten mismatch samples, and a power-up
copy of the residual sequence, about 300 us after the acquisition window, was not built.
