* ============================================================================
* test_driver.spice  TEST step, slow return ramp and hold
* ============================================================================

.subckt test_driver DRV TEST IREF VDD VSS

* ----------------------------------------------------------------------------
* Ramp current, 1 uA divided by 4096
* ----------------------------------------------------------------------------
* Every ratio is a count of equal units (w=2u l=8u), so the ramp current is
* 1 uA / 16 / 16 / 16 at every corner.
xmr0_1  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 1 uA diode, 62.5 nA units
xmr0_2  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_3  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_4  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_5  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_6  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_7  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_8  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_9  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_10 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_11 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_12 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_13 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_14 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_15 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr0_16 IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr1  PB1   IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 62.5 nA
xmr2_1  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 3.9 nA units
xmr2_2  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_3  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_4  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_5  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_6  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_7  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_8  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_9  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_10 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_11 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_12 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_13 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_14 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_15 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr2_16 PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr3  NB2   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 3.9 nA
xmr4_1  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 244 pA units
xmr4_2  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_3  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_4  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_5  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_6  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_7  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_8  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_9  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_10 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_11 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_12 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_13 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_14 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_15 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmr4_16 NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; unit
xmrs  TEST  NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 244 pA ramp, 0.19 V/ms on 1.3 pF

* detector currents
xmr5  PB3   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 244 pA
xmr6_1  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 15 pA units
xmr6_2  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_3  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_4  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_5  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_6  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_7  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_8  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_9  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_10 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_11 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_12 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_13 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_14 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_15 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr6_16 PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr7  DET   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 15 pA pull-up of DET
xmr8_1  GDET  PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 61 pA into the gate diode
xmr8_2  GDET  PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr8_3  GDET  PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit
xmr8_4  GDET  PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; unit

* ----------------------------------------------------------------------------
* End-of-ramp detector
* ----------------------------------------------------------------------------
* A common-gate stage against a diode at four times its current density. It
* can sink the pull-up of DET only once TEST is within n*UT*ln(4), about
* 47 mV, of VSS. TEST then settles a few mV above VSS, where the ramp
* current equals what the stage draws, and the hold closes as DET falls.
xmdg  GDET  GDET  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; gate reference at 61 pA
xmdc  DET   GDET  TEST  VSS   sg13_hv_nmos w=2u l=8u      ; sinks DET near the end of the ramp

* DET latches low through a weak keeper, which comes on with the supply and,
* with DRV low, holds TEST long before the 15 pA chain has settled. DET is
* set by an NMOS follower from DRV, which couples less of the supply ramp
* onto DET than a PMOS switch would.
xmdl  DET   DETN  VSS   VSS   sg13_hv_nmos w=0.5u l=8u    ; keeper, far weaker than xmds
xmds  VDD   DRV   DET   VSS   sg13_hv_nmos w=1u   l=0.45u ; sets DET to VDD - VT during the step

* DET buffer, long channels against crowbar current on the slow edge
xmb1  DETN  DET   VSS   VSS   sg13_hv_nmos w=0.5u l=1u
xmb2  DETN  DET   VDD   VDD   sg13_hv_pmos w=1u   l=1u
xmb3  DETB  DETN  VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ; drives the NOR gates, a fast edge
xmb4  DETB  DETN  VDD   VDD   sg13_hv_pmos w=2u   l=0.4u  ; twice xmb3 for the hole mobility

* ----------------------------------------------------------------------------
* Step drive
* ----------------------------------------------------------------------------
xmi1  DRVN  DRV   VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ; taper 1, 2, 4 towards the 5 um pull-up gate
xmi2  DRVN  DRV   VDD   VDD   sg13_hv_pmos w=2u   l=0.4u  ; twice the NMOS in each stage
xmi3  DRVB  DRVN  VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
xmi4  DRVB  DRVN  VDD   VDD   sg13_hv_pmos w=4u   l=0.4u
xmi5  PUG   DRVB  VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ; pulls PUG down fast: the step's edge
xmi6  PUG   DRVB  VDD   VDD   sg13_hv_pmos w=4u   l=0.4u
xmpu  TEST  PUG   VDD   VDD   sg13_hv_pmos w=5u   l=0.4u  ; 6 ns at ss, off leakage 100 pA at ff and 85 C

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------
* HOLD = not (DRV or DETB). DRV reaches the NOR directly and the pull-up
* through three inverters, so the hold opens before the pull-up closes.
xmh1  HMID  DRV   VDD   VDD   sg13_hv_pmos w=4u   l=0.4u  ; two in series, so twice the inverter's PMOS
xmh2  HOLD  DETB  HMID  VDD   sg13_hv_pmos w=4u   l=0.4u
xmh3  HOLD  DRV   VSS   VSS   sg13_hv_nmos w=2u   l=0.45u
xmh4  HOLD  DETB  VSS   VSS   sg13_hv_nmos w=1u   l=0.45u
xmhd  TEST  HOLD  VSS   VSS   sg13_hv_nmos w=16u  l=0.8u  ; 220 ohm at ss and 85 C, long against off leakage

.ends test_driver
