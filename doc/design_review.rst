.. ============================================================================
.. design_review.rst  Review findings of the heiboost plan and their cover
.. ============================================================================

======================================
heiboost channel: design review record
======================================

1. Serious findings
===================

The plan was reviewed before design work by working concrete cases through it. The table
below gives each finding with its failing case, its severity, the fix in the design and the
test or run that covers it. "Open" means the covering run is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - TAC_RST, the complement of SAT, XFER and FT, pulses between the one-shots and a 2 ns
       pulse removes 18 % of the TAC charge.
     - serious
     - TAC_RST comes from a latch in ``ctrl``, cleared when SAT rises and set only when the
       flat-top timer ends. Every other state is released by a timer, so idle is the only DC
       state and the latch powers up set.
     - ``channel`` prints ``tac_rst_edges`` (row ``tac_reset_edges``, exactly 2);
       ``benches/ctrl_sequence.sp`` on the block.
   * - R2
     - A pseudo-resistor at 20 Mohm carries about 1.3 nA, so X trails a 0.56 V residual by
       0.5 V after 150 us and a 3 pC event reads 15 % high.
     - serious
     - The baseline filter is a long-channel PMOS in strong inversion whose gate follows
       the filter node through a replica level shifter, so its V_SG holds over the residual
       (see R11). It slews at about 18 mV/us and settles with about 4 us.
     - ``baseline_step`` rows ``baseline_settle`` and ``baseline_hold`` at every corner.
   * - R3
     - At 3.0 V, 85 C and C_TAC at -10 %, 20.56 pC drives TAC_OUT to 2.88 V before the
       correction.
     - serious
     - The TAC reset leaves C_TAC at an offset, so TAC_OUT starts at VTAC_LOW (about 0.3 V)
       while SUM sits at VREF_TAC.
     - ``tac_range`` rows ``tac_headroom`` and ``tac_sum_return`` (20 pC and a 0.56 pC
       correction) at every corner, and at the crossing ss, 3.0 V, 85 C with capacitors at
       bcs in ``make crossings``.
   * - R4
     - Two 20 pC events 1 us apart lift IN to about 5.7 V and 40 pC to about 6 V.
     - serious
     - An n+-only clamp: a diode-connected NMOS from IN into a wide PMOS follower, with a
       1/100 sense copy that asserts CLAMP, which sets PILEUP.
     - ``overrange`` rows. IN still exceeds 4 V at 40 pC (see the pending list).
   * - R5
     - An unfiltered VREF_IN, folding sinks at half the pair's gm and a 10 kohm TEST hold
       take the ENC to about 300 e at ss_hot.
     - serious
     - VREF_IN is filtered by a replica-biased PMOS of about 3.5 Gohm and 10 pF; the folding
       sinks are long with a low W/L (see R10); the amplifier bias is low-pass filtered; TEST
       is held through 50 ohm in the benches.
     - ``noise`` prints ``enc_e`` and the share of every device group.
   * - R6
     - Two 200 um2 sinks spread the current ratio by 0.53 %, against the 0.5 % gain row.
     - serious
     - Each sink has four units of 5 um by 35 um (700 um2), drawn as separate instances;
       the matched devices stay biased and only the shared cascode gate is switched.
     - ``gain`` with 30 mismatch samples; ``csp_lost`` row ``sink_turn_on``, measured at the
       drawn core's SINK_IN port.
   * - R7
     - The feedback resistor's far node follows IN up by 1.2 V before RST and loses about
       40 fC at 10 pC.
     - serious
     - The NMOS series switch's gate sits at VSW_FB, a replica of VREF_IN plus V_T plus
       0.15 V, so the far node stops near 0.85 V; RST then pulls the gate to VSS.
     - ``csp_lost`` rows at 2, 10 and 20 pC.
   * - R8
     - A fast return of TEST injects -3.3 pC, which the NMOS sinks cannot remove.
     - serious
     - The benches hold TEST at VSS and would return it only by a slow ramp.
     - The self-test bench comes with the sequencer and is open.

2. Minor findings
=================

These were settled in the plan.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Finding
     - Fix or reason
   * - The 8 us dead-time stretch needs 3.1 uA or more once trip and release take 1.5 us.
     - Stated in the budget. The stretch row is printed and gates nothing.
   * - A 20 minute run on 8 cores is 160 core-minutes.
     - CI budget of 60 core-minutes; the measured figure is in the README.
   * - An event during the TAC's own reset starts from a raised level with no flag.
     - PILEUP also covers the t_TR window after TAC_RST rises (``ctrl``).
   * - A residual injected 150 us ahead decays before the event.
     - ``residual`` measures q0 from CSP_OUT just before each event.

3. Second review of the plan
============================

Two further cases were worked through the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - PILEUP defined as "while the clamp conducts" falls about 1 us after a pile-up, long
       before the wrong result's flat top, so the flag does not cover the result.
     - PILEUP is a set-dominant latch, set by CLAMP, by SAT rising in transfer, flat top or
       t_TR, or by DRIFT at SAT, and cleared only when the affected flat top ends.
     - ``overrange`` rows ``overrange_flag_40pc``, ``overrange_flag_pileup`` and
       ``overrange_clean_after``.
   * - 2
     - 20 us after a 0.56 pC event the baseline memory has moved only 0.2 V, so a 3 pC event
       reads 12 % low with no flag.
     - The baseline block compares X with CSP_OUT (DRIFT, a 20 mV window), and the control
       logic asserts PILEUP when SAT rises while DRIFT is high.
     - ``residual_recent`` row: the result is within 1 % or flagged.
