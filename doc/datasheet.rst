.. ============================================================================
.. datasheet.rst  heiboost channel datasheet
.. ============================================================================

=============================================================================
heiboost: charge-sensitive channel with fast reset and baseline-corrected TAC
=============================================================================

1. Description
==============

heiboost is one channel of a multichannel readout chip for segmented silicon detectors, on IHP
SG13G2 with the 3.3 V devices. A low-noise charge-sensitive preamplifier (CSP) integrates small
events on a 1 pF feedback capacitor C_F. An event above about 1.4 pC saturates the CSP, a
comparator asserts SAT, and a cascoded 2 uA sink removes the input charge at constant current
while its twin charges a time-to-amplitude converter (TAC). A baseline memory holds the CSP
output before the event (V0) and adds the charge C_LPF (V1 - V0) that was left on C_F when the
reset ended (V1), so the flat top of the TAC,

    V_TAC = (I_RESET T - C_LPF (V1 - V0)) / C_TAC,   C_LPF = C_F = 1 pF,   C_TAC = 10 pF

measures the event charge at 0.1 V/pC whatever residual charge sat on C_F. The technique
follows *Experimental Performance of a Highly-Innovative Low-Noise Charge-Sensitive Preamplifier
With Integrated Range-Booster* (Pullia and Capra), sections 2 and 3. A 1.2 V self-test sequencer
steps a 1 pF test capacitor, counts the reset width in clock cycles and latches PASS against a
window.

Features:

- 2 to 20 pC with an INL below 0.05 % of full scale, untrimmed, over supply, temperature and
  process
- residual charge of up to 0.56 pC on C_F rejected to 0.12 % or better
- dead time after 20 pC of about 9 us, and about 4.5 us in the fast-reset mode
- ENC of 114 to 138 e rms with a 4 pF detector and CR-(RC)^4 shaping of 1 us (from .noise)
- 1.5 mW at 3.3 V
- self-test of the whole reset path from a 20 MHz clock, with a slow return of the test step
- channel model with parameters from block benches, within 0.07 % of the transistors at 10 pC

The figures in this datasheet come from ``.ci/run`` on a clean clone of revision 3f26ee7 (the
rows of section 4) and from the model records of section 5, which name their own run. Each says
whether it comes from the channel model, from the schematic blocks with the CSP core as
extracted from its layout, or from the logic. Section 4 lists every row with its limit.

2. Block diagram and pins
=========================

The signal flows from the detector at IN through the CSP to the comparator and the baseline
memory, and from the twin sinks and the memory into the TAC.

.. image:: block_diagram.png

The channel has the pins below. The self-test pins belong to the sequencer and its level
shifters beside the channel.

=========== ========= =====================================================================
Pin         Direction Function
=========== ========= =====================================================================
IN          in        detector input, virtual ground at about 0.65 V
TEST        in        test input through C_TEST = 1 pF to IN, held at VSS between tests
CSP_OUT     out       CSP output, idle at V_Q (about 1.9 V at tt), falls for positive charge
TAC_OUT     out       TAC output, 0.3 V reset level plus 0.1 V/pC on the flat top
SAT         out       3.3 V logic, high while the reset sinks run
FT_VALID    out       3.3 V logic, high while the TAC flat top is valid (2 us or more)
PILEUP      out       3.3 V logic, the flat top is not valid (event during transfer, flat top or
                      TAC reset, input clamp conducting, or a reset longer than full scale)
IBIAS       in        10 uA bias current
FAST        in        3.3 V logic, static: high doubles both sink currents (section 6.1); change it
                      only while the channel is idle, 2 us or more before an event
VDD, VSS    supply    3.0 to 3.6 V
VDDD        supply    1.2 V logic supply of the self-test sequencer
IREF        in        1 uA reference of the TEST driver, which sets the slow return of TEST
CLK         in        20 MHz self-test clock
RSTN        in        asynchronous reset of the sequencer, active low
START       in        a rising edge starts a self-test
WIN_LO[9:0] in        lowest passing reset width, clock cycles
WIN_HI[9:0] in        highest passing reset width, clock cycles
PASS        out       result of the last self-test, valid while DONE is high
DONE        out       high from the end of a self-test until the next START or reset
=========== ========= =====================================================================

3. Operating conditions
=======================

The channel is specified over the conditions below. The corners of section 4 combine them as
tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C) and ff_cold (3.6 V, -20 C), each
with the kit's resistor and capacitor corners. The channel meets the rows of section 4 once it
has been powered up as the table asks and has settled.

=============================== ============================== ===========================================
Parameter                       Range                          Note
=============================== ============================== ===========================================
VDD                             3.0 to 3.6 V
VDD at power-up                 from 0 in about 10 us          see below
VDDD                            1.08 to 1.32 V                 self-test logic
VDDD at power-up                in range before VDD rises      see below
Temperature                     -20 to 85 C
IBIAS                           10 uA                          from a source with 1 Gohm or more
IREF                            1 uA                           into the TEST driver from VDD, from a source
                                                               like IBIAS's; the return's slope is
                                                               proportional to it (section 7.1)
Detector                        4 pF behind 50 ohm             ENC against capacitance in section 5
Event charge                    2 to 20 pC                     above 20 pC the TAC clips and PILEUP is set
CSP_OUT and TAC_OUT load        2 pF each
IN during an event in range     above VDD at 3.0 V             about 3.2 V at 20 pC from the model's C_IN
IN during a 40 pC event         5.10 to 5.26 V                 ``overrange`` bench, see section 9
=============================== ============================== ===========================================

Power-up needs two conditions. VDDD must be within its range before VDD starts to rise, and
VDD must rise from 0 to its range in about 10 us, as in the ``startup`` bench. Outside them the
channel can start in a state that it leaves only slowly:

- While VDDD is below the threshold of the TEST_DRV level shifter's pull-downs, the shifter's
  latch on VDD is not driven and can raise DRV for a moment as VDD rises. If VDDD comes up with
  or after VDD, the TEST driver can therefore start with its hold open. A VDD edge much faster
  than 10 us can leave the hold open as well, even with VDDD up first. TEST then floats until
  the return ramp ends (up to 18 ms, section 7.1), and meanwhile a large event lifts TEST above
  VDD through C_TEST, the pull-up's drain diode takes part of the input charge, and the event
  reads low.
- The power-on one-shot is timed from the start of the VDD ramp, not from a supply level.
  After a ramp much slower than 10 us, such as a millisecond, it ends before VDD is up, and the
  bypass of the VREF_IN filter opens early. CSP_OUT's idle level and the landing of a reset then
  stay off until VREF_IN has settled through its 35 ms filter.

During a 20 pC event IN rises to about 3.35 V, above VDD at the 3.0 V corners, and a 40 pC
event lifts it to about 5.2 V. The channel's own clamp limits the charge lost from IN but does
not hold IN below 4 V. The figures of section 4 are taken without an input pad. The kit's
analog pad (``sg13g2_IOPadAnalog``) has diodes to both IO rails. With its IO supply on VDD it
holds a 40 pC event to 3.8 to 4.5 V and a 20 pC event loses no charge to it, but it leaks 0.14
nA out of IN at tt and 0.5 nA at 85 C, which moves CSP_OUT 57 to 150 mV above V_Q and lands a
20 pC reset up to 58 mV low, and a 40 pC event is then flagged only at ff_cold. The channel is
not yet specified with that pad, which is an open item of section 9.

4. Electrical characteristics
=============================

.. include:: characteristics.rst

5. Typical performance curves
=============================

The fine linearity sweep (2 to 20 pC in 0.1 pC steps) runs on the channel model with the fits of
each corner. Its record, with the INL of each corner, is in ``doc/linearity_fine.rst``.

.. image:: linearity_fine.png

The ENC against the detector capacitance comes from .noise at tt. The reset width against the
charge and the residual rejection come from the model. The dead time after 20 pC is the reset
width plus 0.08 to 0.12 us for the release and the landing of CSP_OUT within 50 mV (the
``deadtime`` bench against the model's width at 20 pC). The record is ``doc/curves.rst``.

.. image:: curves.png

The pulse-height spectra of 2, 5, 10 and 20 pC lines are built from sampled TAC waveforms of the
model with its noise, read by flat-top averaging. Their FWHM is 0.22 % at 2 pC and 0.11 % at
20 pC at tt, beside the 0.13 to 0.43 % FWHM of the range-booster chip. The record is
``doc/spectra.rst``.

.. image:: spectra.png

The power-on waveform is the ``startup`` bench at tt: VDD ramps from 0 in 10 us with no initial
conditions, the power-on one-shot ends after 20 to 50 us, and a 10 pC event at 100 us reads
right. The bench holds TEST at VSS by a source through 50 ohm in place of the TEST driver and
has no VDDD, so its result holds only under the power-up conditions of section 3.

.. image:: power_on.png

A 10 pC event through the whole channel at tt (``make demo``):

.. image:: demo_10pc.png

The CSP amplifier, C_F and the twin sinks are drawn in 250 um by 254 um. The sinks are a 3 x 4
common-centroid array inside a ring of dummies.

.. image:: csp_core_layout.png

6. Phase timing
===============

A saturating event takes the channel through the phases below. The durations come from the
``channel`` bench (rows ``xfer_duration``, ``ft_valid_duration`` and ``tac_reset_window`` in
section 4).

=========== ================================ ===============================================================
Phase       Entered when                     State
=========== ================================ ===============================================================
idle        end of power-on or of a flat top sinks off, S_H closed, S_T open, TAC in reset
reset       SAT rises                        sinks on, S_H open (the memory holds V0), TAC integrates
transfer    SAT falls                        sinks off, S_T closed for 0.69 to 0.87 us
flat top    end of transfer                  S_T open, S_H closed, FT_VALID high for 2.64 to 3.36 us
TAC reset   end of flat top                  TAC reset for at least 0.63 us; an event then sets PILEUP
=========== ================================ ===============================================================

The TAC reset is released when SAT rises, no later than the sinks turn on, and comes from a latch
that powers up set. The reset width is about Q / 2.2 uA (4.3 us at 10 pC), and the flat top
follows it by the transfer phase.

A reset that lasts longer than a full-scale event (9.9 to 12.5 us over the corners, half that
in the fast-reset mode) also sets PILEUP, through a timer in the control block.

6.1 Fast-reset mode
-------------------

With FAST high, a second equal unit doubles the reference of the twin sinks to about 4.4 uA, so
the reset is twice as fast. The gain does not change, because the TAC sink doubles with the
input sink, and the sinks keep their units and their common centroid. The CSP output rises
twice as fast at the release, so the release threshold moves from 2 to 3 units of the
66-unit ladder under the V_Q replica (58 to 87 mV at tt) with the mode. The trip does not
change. The sink reference settles with a time constant of about 0.4 us after FAST changes.
The self-test and the channel model use the default mode. The mode's rows are in section 4
(``fast_dead_time``, ``fast_landing``, ``fast_landing_mismatch``, ``fast_channel`` and
``fast_inl``), each taken from a second event inside the ``deadtime`` and ``linearity``
transients.

7. Self-test
============

7.1 Operation
-------------

The sequencer (``rtl/seq.sv``) runs from VDDD and a 20 MHz CLK. A rising edge of START, after
two synchroniser flops, raises TEST_DRV. A level shifter takes it to 3.3 V, and the TEST driver
steps TEST from VSS to VDD in 3 to 6 ns, so C_TEST injects C_TEST times VDD, 3.0 to 3.6 pC. SAT reaches the
sequencer through a 3.3 V to 1.2 V level shifter and two flops. The sequencer counts the clock
edges at which SAT is high, and when SAT falls it latches PASS = (WIN_LO <= count <= WIN_HI)
and raises DONE. It then lowers TEST_DRV, and the TEST driver returns TEST to VSS by a ramp of
0.2 to 0.3 V/ms from IREF / 4096 into its load, in 16 to 18 ms, and then holds it
through 110 to 220 ohm. The sequencer ignores START until
2^20 clock cycles (52.4 ms) after TEST_DRV fell, which covers the return and the settling of
the baseline. A fast return would inject -3.3 pC that the NMOS sinks cannot remove.

====================================== ===================== ==============================================
Item                                   Value                 Note
====================================== ===================== ==============================================
START to TEST_DRV                      3 clock cycles        two synchroniser flops and the edge detector
SAT to DONE                            3 clock cycles
SAT time-out                           64 cycles             a test without SAT fails with a count of 0
Longest count                          1023 cycles           a test that reaches it fails
Wait after TEST_DRV falls              2^20 cycles, 52.4 ms  START is ignored until then
Reset width of the test step           24.5 to 25.9 cycles   ``selftest`` bench, SAT width over the corners
====================================== ===================== ==============================================

After RSTN the sequencer is idle at once. A reset that interrupts a test ends the wait as well,
so the user must allow 52 ms after such a reset before the next START.

7.2 Verification
----------------

The sequencer's testbench (``tb/seq_tb.sv``) puts the sequencer around a behavioural channel and
checks pass and fail on both sides of each window edge, a reset in every state, a START during a
test and during the wait, the wait itself, the SAT time-out and the longest count (105 checks).
A reset test in Icarus counts the outputs that are unknown after reset. The stock OpenROAD flow
takes the sequencer to a routed layout on ihp-sg13g2 at the slow and fast corners with a 5 %
derate. The ``selftest`` bench runs the sequencer in Icarus through d_cosim with the transistor
channel, both level shifters and the TEST driver at every corner: a sequencer with a window of
20 to 45 cycles latches PASS, and a second one on the same step with a window of 60 to 120
cycles ends with DONE and PASS low. The ``test_return`` bench follows the first 2 ms of the slow
return through the TEST driver: SAT stays low and CSP_OUT stays within a few tens of mV of its
idle level. The figures are rows in section 4.

8. Channel model
================

The model (``python/heiboost/model.py``) reads

    V_TAC = alpha (Q + C_F (V1 - V0) - dq_IN) + beta (V1 - V0) + gamma

with alpha about 1/C_TAC, beta about -C_LPF/C_TAC and gamma the pedestal of the reset edges and
the transfer. dq_IN is the charge that the input sink removes above its idle current while IN
discharges from above its idle level, which the TAC sink does not see. The ``model`` bench fits
the parameters at each corner from three block benches: the sinks' current against the voltage
of IN, the capacitance of IN and the sinks' noise (``model_sinks``), three resets driven from
CSP_OUT through the comparator, logic, baseline memory and TAC (``model_reset``), and the CSP's
.noise (``noise``). It then runs the transistor channel at 10 pC and prints the difference. The
noise of the amplitude adds both sinks' current noise integrated over the reset width, the kT/C
of the TAC reset and the CSP's ENC, and the white noise of the TAC output is averaged over the
flat top.

The model agrees with the transistors at 10 pC within the limit of 1 % (row ``model_agreement``
in section 4). Its INL and gain follow the transistors. Its residual change is larger than the
transistors' at the ss and ff corners, because beta, fitted from one reset that starts 0.3 V
below V_Q, differs from alpha C_F by about 2.5 % there, in opposite directions at wcs and bcs
capacitors, while the transistor channel cancels the residual to 0.12 % or better. The cause was
not found.

9. Verification status
======================

``.ci/run`` on a clean clone of revision 3f26ee7 ran ``signoff run signoff/csp_core.toml``,
which ended in SIGNOFF PASS (DRC, LVS, the extracted core's loop and the planted layout fault),
and ``signoff run signoff/heiboost.toml``, which ended in SIGNOFF OPEN: 75 of its 76 rows were
met, and the items below are open, each with its reason in ``signoff/pending``.

============================ ===============================================================================
Item                         Reason
============================ ===============================================================================
``overrange_in_max``         IN reaches 5.10 to 5.26 V at 40 pC against 4 V. After three recorded attempts a
                             MOS clamp on a follower node could not carry 2 to 4 mA within 0.3 to 0.6 V of
                             the in-range peak without raising the ENC from 122 to 166 e.
``ci_budget``                the whole CI run took 143.8 core-minutes against 60, and over the ceiling of 120
                             on a machine that ran slower than before: the same design took 133.8 in the
                             run of revision 61ccc4d and 109.9 in an earlier one (README section 1.5)
``crossing_csp_trip``        at the crossing ff, 3.0 V, 85 C the CSP trip is 1.16 pC against 1.2 pC, and at
                             3.6 V with wcs capacitors 1.63 to 1.66 pC against 1.6 pC
``leakage_compensator``      a detector-leakage compensator for 0 to 100 nA met the leakage rows at every
                             corner in the channel, but the run with it took 132 core-minutes against the
                             ceiling of 120, so it is not in the channel (two recorded attempts)
``input_pad``                the kit's analog pad is not yet in the benches (section 3). The second of two
                             recorded attempts, a source into IN in the leakage compensator, met the
                             ``deadtime`` rows with the pad at every corner, but ``startup`` drifted 6.6 mV
                             at ss_hot and the channel found no operating point at ss_cold.
============================ ===============================================================================

The channel therefore takes no detector leakage yet: the DC feedback carries about 20 pA, and
1 nA into IN moves CSP_OUT by about 1 mV/us.

The four planted faults are caught in that run, each by the row named: the TAC capacitor drawn
77.4 um square instead of 81.6 um (``channel_tt``), the baseline memory capacitor drawn 10 %
small (``model_residual_tt``, the model's residual row at tt), one TAC sink unit's gate on its
drain track in the layout (LVS of ``csp_core``) and the upper window edge compared with < instead of <= in the sequencer
(``seq_bench``).
