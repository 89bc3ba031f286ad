* ============================================================================
* test_driver.spice  TEST step, slow return ramp and hold
* ============================================================================

.subckt test_driver DRV TEST IREF VDD VSS

* ----------------------------------------------------------------------------
* Ramp current, 1 uA divided by 4096
* ----------------------------------------------------------------------------
* Every ratio is a count of equal units (w=2u l=8u), so the ramp current is
* 1 uA / 16 / 16 / 16 at every corner.
xmr0  IREF  IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u m=16 ; 1 uA diode, 62.5 nA units
xmr1  PB1   IREF  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 62.5 nA
xmr2  PB1   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u m=16 ; 3.9 nA units
xmr3  NB2   PB1   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 3.9 nA
xmr4  NB2   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u m=16 ; 244 pA units
xmrs  TEST  NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 244 pA ramp, 0.19 V/ms on 1.3 pF

* detector currents
xmr5  PB3   NB2   VSS   VSS   sg13_hv_nmos w=2u l=8u      ; 244 pA
xmr6  PB3   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u m=16 ; 15 pA units
xmr7  DET   PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u      ; 15 pA pull-up of DET
xmr8  GDET  PB3   VDD   VDD   sg13_hv_pmos w=2u l=8u m=4  ; 61 pA into the gate diode

* ----------------------------------------------------------------------------
* End-of-ramp detector
* ----------------------------------------------------------------------------
* A common-gate stage against a diode at four times its current density. It
* can sink the pull-up of DET only once TEST is within n*UT*ln(4), about
* 47 mV, of VSS. TEST then settles a few mV above VSS, where the ramp
* current equals what the stage draws, and the hold closes as DET falls.
xmdg  GDET  GDET  VSS   VSS   sg13_hv_nmos w=2u l=8u      ; gate reference at 61 pA
xmdc  DET   GDET  TEST  VSS   sg13_hv_nmos w=2u l=8u      ; sinks DET near the end of the ramp

* DET latches low through a weak keeper, which comes on with the supply and
* holds TEST long before the 15 pA chain has settled. DET is set by an NMOS
* follower from DRV, which couples less of the supply ramp onto DET than a
* PMOS switch would.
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
