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
test or run that covers it.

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
     - The TEST driver returns TEST by a ramp of about 0.2 V/ms from 1 uA / 4096, and the
       sequencer ignores START for 2^20 clock cycles (52.4 ms) after TEST_DRV falls.
     - ``test_driver`` rows (slope, return time, hold), ``test_return`` rows (SAT low and
       CSP_OUT within 200 mV over the first 2 ms of the return, through the channel) and the
       sequencer's testbench (the wait, a START during the wait) at every corner.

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

4. Review of the first cut and of the revised plan
==================================================

The first transistor cut was read block by block and its sign-off run repeated, and the plan
as revised was reviewed again by hand calculation. The table gives each finding of those two
reviews with the fix in the design and the run that covers it. Figures name the bench and
corner of the run in README section 1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The release threshold lay 78 mV under the baseline at tt but 203 mV at ss_hot and
       339 mV at ss_cold, because the NMOS follower that copied VQ_REP onto the ladder had no
       headroom at 3.0 V and the ladder was three rhigh pieces of unequal length. At
       ff_cold the reset ended 54 mV high. Dead time read 22 us at three corners.
     - serious
     - The replica buffer is an op-amp with an NMOS pair near 2 V and a PMOS common-source
       output, saturated at 3.0 V and -20 C. The release threshold is a tap of a ladder of
       33 equal rhigh units, the trip threshold a tap of equal units (R17). The release
       comparator turns off the sinks about 16 ns after CSP_OUT
       crosses its tap. The level-shift follower and its replica were enlarged to 40 um2
       (their current sources to 40 and 64 um2), which took the landing's spread under
       mismatch from 11 mV to 5 mV.
     - ``deadtime`` rows ``dead_time`` and ``reset_landing`` (within 25 mV) at every corner,
       and ``reset_landing_mismatch`` and ``dead_time_mismatch`` over ten mismatch samples.
   * - R10
     - The folding sinks (151 e), the input pair (139 e), the cascodes and load (100 e) and
       the feedback network (66 e) gave 243 e at tt and 283 e at ss_hot.
     - serious
     - Each input device carries 147 uA (1200 um by 0.5 um). The folding sinks run at
       0.55 V overdrive (gm 0.24 of the input device's) in 16 fingers of 8 um by 10 um, the
       cascode branches at 20 uA, all from equal units of the two bias diodes. The feedback
       PMOS is 80 um long with 5 pF on its gate.
     - ``noise`` at every corner with the share of each group (README section 1.2).
   * - R11
     - The first cut's baseline memory was a 10 nA follower amplifier, not the specified
       pseudo-resistor filter.
     - serious
     - A long-channel PMOS in strong inversion between OUT and the filter node, whose gate
       is held one replica V_SG below that node by an NMOS-input buffer and five copies of
       the device at 100 nA. The V_SG holds within 7 mV over 1.0 to 2.4 V at each corner.
       The DRIFT window stays.
     - ``baseline_step``, ``residual`` and its recent-event case at every corner.
   * - R12
     - Every bench reached idle only through initial conditions, and nothing showed that the
       channel powers up into idle.
     - serious
     - The power-on one-shot of R18. The benches keep the initial conditions for their
       operating point; ``startup`` has none.
     - ``startup`` rows ``startup_idle`` and ``startup_event`` at every corner.
   * - R13
     - IN reaches 3.45 to 3.7 V in range, above a 3.0 V supply, so an input pad diode to
       VDD would conduct.
     - minor
     - The datasheet, section 3, states that IN needs a pad with no diode to VDD, or one to
       a rail of 6 V or more.
     - none
   * - R14
     - The first cut's run was measured at 163 core-minutes on a loaded machine and 68 on an
       idle one.
     - minor
     - Budget of 60 core-minutes, measured as the sum of the runs' times.
     - The measured sum in README section 1.4.
   * - R15
     - A release delta of 20 mV is smaller than the 44 to 51 mV that OUT rises after the
       crossing, so the reset would land 24 to 31 mV high.
     - serious
     - The release tap is one unit of 33 (3.0 %) under the replica, the rise that remains after the
       crossing (the CSP's own lag proved about 20 ns, not 7 ns) plus the systematic offset
       between the replica and the level shift. Comparator input devices are 10 um2 (trip)
       and 20 um2 (release).
     - ``reset_landing`` at every corner and under ten mismatch samples.
   * - R16
     - Switching the gate of a 700 um2 sink device would release about 0.6 pC of channel
       charge, some of it through IN, and land OUT about 200 mV high.
     - serious
     - The matched devices stay biased at every moment. Only the shared gate of the small
       cascodes is switched, between VSS and a 0.6 pF reservoir at VCAS.
     - ``reset_landing``; ``csp_lost`` row ``sink_turn_on``.
   * - R17
     - A folding-sink overdrive of 0.8 to 1 V lifts the output floor to 0.85 to 1.15 V, so
       events between the floor and the trip are compressed and not reset.
     - serious
     - Overdrive 0.55 V. The output floor is 0.36 to 0.48 V over the corners, below the
       trip at V_Q - 1.3 V.
       A tap of V_Q alone put the trip at 1.09 pC at ff_cold, where C_F is 10 % low; the
       trip threshold is now a tap of V_Q (2 over 3 rhigh units) pulled down by a current
       (VDD - V_GS) over 5 units, which grows where the capacitors are at bcs (design-failure
       note "Trip threshold outside its window at ff_cold").
     - ``csp_range`` rows ``csp_trip`` (1.2 to 1.6 pC) and ``csp_linearity`` (1.2 pC against
       four 0.3 pC steps, within 1 %) at every corner, met; the crossings with a low supply
       and bcs capacitors are recorded in the crossing record.
   * - R18
     - From 0 V only the feedback resistor can bring IN its 1.6 pC of idle charge, which
       takes milliseconds, and the VREF_IN filter needs about 5 ms.
     - serious
     - A power-on one-shot in ``ctrl`` (25 to 32 us over the corners) closes the DC loop
       around the level shift with an NMOS switch from IN to the level-shift output,
       bypasses the VREF_IN filter and the amplifier's bias filter, holds RST low, sets the
       TAC reset latch and clears PILEUP. The plan's switch from IN to a V_IN replica
       saturated the amplifier and was replaced (design-failure note "Power-on with IN held
       on a bias replica").
     - ``startup`` at every corner: the one-shot length, idle reached with CSP_OUT settled,
       and a 10 pC event at 100 us.
   * - R19
     - The recent-event case, ten mismatch samples of ``deadtime`` and a millisecond
       start-up would grow the run from 68 to about 98 core-minutes.
     - moderate
     - The one-shot shortens ``startup`` to 114 us, the recent-event case is folded into
       ``residual``, and the long benches are shorter (five linearity events, three residual
       charges). The channel benches start from operating-point guesses (``make nodeset``),
       and the comparator's ladders use 43 rhigh units instead of 241.
     - The measured sum in README section 1.4.

5. Review of the built channel and of the work beyond the specification
=======================================================================

The built channel was measured with small changes to copies of its benches, and the plan for
detector leakage, the input pad, a fast-reset mode, the anodic channel and more drawn blocks
was reviewed by hand calculation. The table gives each finding with its state in this
revision. Figures name their bench and come from the schematic blocks with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Detector leakage into IN: the DC feedback carries about 20 pA, so 1 nA moves CSP_OUT
       18 mV in 20 us and 20 nA holds SAT and PILEUP high in idle (``startup`` with a DC
       current into the detector node).
     - serious
     - A compensator for 0 to 100 nA on IN, acquired after power-on. With its fast amplifier
       biased outside the window the merged channel found its operating point at ss_cold and
       the leakage rows were met at every corner (idle within 0.01 to 3.3 mV of V_Q with
       100 nA), but the whole run with it took 132 core-minutes, over the ceiling of 120, so it
       is not in the channel (attempt records ``leakage_compensator-1`` and ``-2``).
     - Open: ``leakage_compensator`` in ``signoff/pending``.
   * - R21
     - IBIAS carries only the bias block's 0.6 pF, which limits the time step at ngspice's
       default trtol.
     - minor
     - The fixture and the power-up benches carry 2 pF of pad capacitance on IBIAS. At the
       default trtol the channel bench then runs in 72 % of the CPU time, but ``deadtime``
       still stops at the release and ``gain`` loses its transfer phase, so trtol 1 stays
       (``ci_budget`` attempt 4).
     - The run time in README section 1.5.
   * - R22
     - With the kit's pad on IN the pad's diode conducts before the input clamp, so a 40 pC
       event and a pile-up go unflagged.
     - serious
     - A reset-width timer in ``ctrl`` sets PILEUP when SAT lasts longer than 9.9 to 12.5 us
       (half that in FAST). It flags the pile-up with the pad at ss_cold. A detector on a
       capacitive tap of IN flagged a single 40 pC event and the pile-up with the pad at tt,
       ss_hot and ss_cold, but is not in the channel while the pad is not (attempt records
       ``overrange_flag_40pc-1`` and ``-2``).
     - ``overrange`` rows without the pad; open with it (``input_pad``).
   * - R23
     - The compensator cannot be acquired during the power-on one-shot, because the power-on
       switch carries the leakage into the level-shift follower.
     - serious
     - Acquisition in a window of its own after PON, with RST held off. Designed with the
       compensator (R20).
     - Open with R20.
   * - R24
     - An anodic IN that follows VDD carries the supply's noise.
     - serious
     - Every reference of the anodic IN is filtered to VSS.
     - The anodic channel, not yet built.
   * - R25
     - The run budget cannot close as first written, and new benches add to it.
     - moderate
     - 60 core-minutes stay the budget of the whole run, never over 120; each bench lands with
       its cost.
     - README section 1.5, ``ci_budget`` attempt 4.
   * - R26
     - With the pad, ``csp_lost`` found no operating point at ss_hot and ``overrange`` none at
       ff_cold.
     - serious
     - The pad leaks 0.14 nA out of IN at tt and 0.5 nA at ss_hot, which sets CSP_OUT 57 to
       150 mV above V_Q, so a 20 pC reset lands 58 mV low. A source into IN in the
       compensator met the ``deadtime`` rows with the pad at every corner, but ``startup``
       drifted 6.6 mV at ss_hot and the channel found no operating point at ss_cold (attempt
       record ``input_pad-2``).
     - Open: ``input_pad`` in ``signoff/pending``.
   * - R27
     - The trip leans on the supply to offset C_F: 1.16 pC at ff, 3.0 V, 85 C with bcs
       capacitors and 1.63 to 1.66 pC at 3.6 V with wcs capacitors.
     - moderate
     - The crossings gain 3.6 V with wcs passives. A bandgap step from the kit's substrate
       PNP held the trip at every corner and crossing but stopped the merged channel's
       operating point and was not kept (``csp_trip`` attempt 4).
     - Open: ``crossing_csp_trip`` in ``signoff/pending``.
   * - R28
     - VDDD after VDD, or a millisecond VDD ramp, starts the TEST hold or VREF_IN wrong; large
       events read low for milliseconds.
     - moderate
     - Datasheet section 3 states the supply order, the VDD ramp and IREF.
     - Documents only.
