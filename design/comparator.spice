* ============================================================================
* comparator.spice  Trip and release comparators on the V_Q replica
* ============================================================================

* ============================================================================
* Ladder string, ten units
* ============================================================================

* Every resistor of the comparator is this one rhigh unit, so the head
* resistance divides out of each ratio.
.subckt comparator_string A B VSS
xr1    A     N1    VSS    rhigh w=1u l=5u
xr2    N1    N2    VSS    rhigh w=1u l=5u
xr3    N2    N3    VSS    rhigh w=1u l=5u
xr4    N3    N4    VSS    rhigh w=1u l=5u
xr5    N4    N5    VSS    rhigh w=1u l=5u
xr6    N5    N6    VSS    rhigh w=1u l=5u
xr7    N6    N7    VSS    rhigh w=1u l=5u
xr8    N7    N8    VSS    rhigh w=1u l=5u
xr9    N8    N9    VSS    rhigh w=1u l=5u
xr10   N9    B     VSS    rhigh w=1u l=5u
.ends comparator_string

* ============================================================================
* Comparator
* ============================================================================

.subckt comparator OUT VQ_REP SAT IB_CMP VDD VSS

* ----------------------------------------------------------------------------
* Bias, 2 uA units
* ----------------------------------------------------------------------------
xmpb   IB_CMP IB_CMP VDD  VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA reference diode
xmpn   NB    IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA
xmnb   NB    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; NMOS unit reference

* ----------------------------------------------------------------------------
* Replica buffer
* ----------------------------------------------------------------------------
* An NMOS pair near 2 V and a PMOS common-source output keep every device
* saturated at 3.0 V and -20 C, where a follower would need its gate at 3.2 V.
xmbt   BT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 2 uA tail
xmb1   BA    VQB   BT     VSS  sg13_hv_nmos w=8u l=8u    ; feedback input, 64 um2 for 2 mV offset
xmb2   BG    VQ_REP BT    VSS  sg13_hv_nmos w=8u l=8u    ; replica input
xmb3   BA    BA    VDD    VDD  sg13_hv_pmos w=4u l=8u    ; mirror, long for match
xmb4   BG    BA    VDD    VDD  sg13_hv_pmos w=4u l=8u    ; mirror
xmbo   VQB   BG    VDD    VDD  sg13_hv_pmos w=8u l=1u    ; drives the ladder, wide for gm at 1 uA
xsz    BG    BZ    VSS    comparator_string              ; 71 kohm nulling resistor, above 1/gm of xmbo
xcbc   BZ    VQB          cap_cmim w=26u l=26u           ; 1 pF Miller capacitor, 85 deg margin or more

* ----------------------------------------------------------------------------
* Ladder, 200 units
* ----------------------------------------------------------------------------
* About 1.4 Mohm and 1.3 uA at tt. A unit is 0.5 % of the replica (10 mV).
xr01   VQB   L01   VSS    rhigh w=1u l=5u
xr02   L01   L02   VSS    rhigh w=1u l=5u
xr03   L02   L03   VSS    rhigh w=1u l=5u
xr04   L03   L04   VSS    rhigh w=1u l=5u
xr05   L04   L05   VSS    rhigh w=1u l=5u
xr06   L05   L06   VSS    rhigh w=1u l=5u
xr07   L06   L07   VSS    rhigh w=1u l=5u
xr08   L07   L08   VSS    rhigh w=1u l=5u
xr09   L08   L09   VSS    rhigh w=1u l=5u
xr10   L09   L10   VSS    rhigh w=1u l=5u
xr11   L10   L11   VSS    rhigh w=1u l=5u
xr12   L11   L12   VSS    rhigh w=1u l=5u
xr13   L12   L13   VSS    rhigh w=1u l=5u
xr14   L13   L14   VSS    rhigh w=1u l=5u
xr15   L14   L15   VSS    rhigh w=1u l=5u
xr16   L15   L16   VSS    rhigh w=1u l=5u
xr17   L16   L17   VSS    rhigh w=1u l=5u
xr18   L17   L18   VSS    rhigh w=1u l=5u
xr19   L18   L19   VSS    rhigh w=1u l=5u
xr20   L19   L20   VSS    rhigh w=1u l=5u
xs01   L20   M1    VSS    comparator_string
xs02   M1    M2    VSS    comparator_string
xs03   M2    M3    VSS    comparator_string
xs04   M3    M4    VSS    comparator_string
xs05   M4    M5    VSS    comparator_string
xs06   M5    M6    VSS    comparator_string
xs07   M6    M7    VSS    comparator_string
xs08   M7    M8    VSS    comparator_string
xs09   M8    M9    VSS    comparator_string
xs10   M9    M10   VSS    comparator_string
xs11   M10   VTRIP VSS    comparator_string
xs12   VTRIP B1    VSS    comparator_string
xs13   B1    B2    VSS    comparator_string
xs14   B2    B3    VSS    comparator_string
xs15   B3    B4    VSS    comparator_string
xs16   B4    B5    VSS    comparator_string
xs17   B5    B6    VSS    comparator_string
xs18   B6    VSS   VSS    comparator_string
xctrip VTRIP VSS          cap_cmim w=18u l=18u           ; 0.5 pF holds the trip tap against the pair's kick

* ----------------------------------------------------------------------------
* Trip comparator, PMOS input near 0.7 V
* ----------------------------------------------------------------------------
* VTRIP is 70 units above VSS, 35 % of the replica (V_Q - 1.28 V at tt).
xmtt   TT    IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA tail
xmt1   TA    OUT   TT     TT   sg13_hv_pmos w=5u l=2u    ; sees the CSP output, 10 um2 for offset
xmt2   TB    VTRIP TT     TT   sg13_hv_pmos w=5u l=2u    ; threshold side
xmt3   TA    TA    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; mirror
xmt4   TB    TA    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; mirror, TB falls as OUT drops below VTRIP
xmt5   TRIP  TB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; gain stage
xmt6   TRIP  IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA load

* ----------------------------------------------------------------------------
* Release comparator, NMOS input near 2 V
* ----------------------------------------------------------------------------
* The release tap is L06, 6 units (3 %) under the replica. OUT still rises
* by about that much after it crosses the tap: about 2 V/us over the 16 ns
* from the crossing to the sink being off, and over the CSP's own lag of
* about 20 ns. The tap also absorbs the offset between the replica and the
* CSP's level shift. To retune the landing, move this one tap (10 mV a unit).
xmrt1  RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 6 uA tail in three units, sets the speed
xmrt2  RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; unit
xmrt3  RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; unit
xmr1   RA    L06   RT     VSS  sg13_hv_nmos w=14u l=1.4u ; release tap, 20 um2 for 3 mV offset
xmr2   RB    OUT   RT     VSS  sg13_hv_nmos w=14u l=1.4u ; sees the CSP output
xmr3   RA    RA    VDD    VDD  sg13_hv_pmos w=2u l=2u    ; mirror, small to keep RA fast
xmr4   RB    RA    VDD    VDD  sg13_hv_pmos w=2u l=2u    ; mirror, RB falls as OUT passes the tap
xmr5   REL   RB    VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; turns on hard at the release
xmr6   REL   NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 2 uA load

* ----------------------------------------------------------------------------
* Set-reset latch and output
* ----------------------------------------------------------------------------
* NOR1: Q = not (REL or QB); NOR2: QB = not (TRIP or Q)
xml1   Q     REL   VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR1
xml2   Q     QB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR1
xml3   Q1    REL   VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR1
xml4   Q     QB    Q1     VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR1
xml5   QB    TRIP  VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR2
xml6   QB    Q     VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; NOR2
xml7   QB1   TRIP  VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR2
xml8   QB    Q     QB1    VDD  sg13_hv_pmos w=2u l=0.4u  ; NOR2
xmo1   SAT   QB    VSS    VSS  sg13_hv_nmos w=2u l=0.45u ; output buffer
xmo2   SAT   QB    VDD    VDD  sg13_hv_pmos w=4u l=0.4u  ; output buffer

.ends comparator
