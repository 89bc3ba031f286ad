* ============================================================================
* comparator.spice  Saturation Schmitt trigger on the CSP output
* ============================================================================
* Both thresholds are fractions of the buffered V_Q replica, so they follow
* the CSP output level over corners: trip at 0.35 V_Q (about V_Q - 1.3 V) and
* release 4 % below V_Q. The release point sits about 80 mV early because the CSP
* output lags the charge removed by its loop time, and the comparator and sinks take
* some tens of ns to stop, so OUT overshoots the release point by about that much at tt.

.subckt comparator OUT VQ_REP SAT IB_CMP VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb   IB_CMP IB_CMP VDD  VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA reference diode
xmpn   NB    IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA
xmnb   NB    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; NMOS tail reference

* ----------------------------------------------------------------------------
* Replica buffer and threshold ladder
* ----------------------------------------------------------------------------
xmbt   BT    NB    VSS    VSS  sg13_hv_nmos w=1u l=2u    ; 1 uA tail
xmb1   BM    VQ_REP BT    VSS  sg13_hv_nmos w=4u l=1u    ; buffer input
xmb2   BG    VQB   BT     VSS  sg13_hv_nmos w=4u l=1u    ; buffer feedback input
xmb3   BM    BM    VDD    VDD  sg13_hv_pmos w=2u l=2u    ; mirror
xmb4   BG    BM    VDD    VDD  sg13_hv_pmos w=2u l=2u    ; mirror
xcbc   BG    VSS          cap_cmim w=15u l=15u           ; dominant pole of the buffer loop
xmbf   VDD   BG    VQB    VSS  sg13_hv_nmos w=4u l=1u    ; follower drives the ladder
xrl1   VQB   VREL  VSS    rhigh w=1u l=29u               ; 4 % of the ladder
xrl2   VREL  VTRIP VSS    rhigh w=1u l=462u              ; 61 % of the ladder
xrl3   VTRIP VSS   VSS    rhigh w=1u l=264u              ; 35 % of the ladder

* ----------------------------------------------------------------------------
* Trip comparator, PMOS input near 0.7 V
* ----------------------------------------------------------------------------
xmtt   TT    IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA tail
xmt1   TA    OUT   TT     TT   sg13_hv_pmos w=8u l=1u    ; sees the CSP output
xmt2   TB    VTRIP TT     TT   sg13_hv_pmos w=8u l=1u    ; threshold side
xmt3   TA    TA    VSS    VSS  sg13_hv_nmos w=2u l=1u    ; mirror
xmt4   TB    TA    VSS    VSS  sg13_hv_nmos w=2u l=1u    ; mirror, TB falls as OUT drops below VTRIP
xmt5   TRIP  TB    VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; gain stage
xmt6   TRIP  IB_CMP VDD   VDD  sg13_hv_pmos w=2u l=2u    ; 2 uA load

* ----------------------------------------------------------------------------
* Release comparator, NMOS input near 2 V
* ----------------------------------------------------------------------------
xmrt   RT    NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 2 uA tail
xmr1   RA    OUT   RT     VSS  sg13_hv_nmos w=8u l=1u    ; sees the CSP output
xmr2   RB    VREL  RT     VSS  sg13_hv_nmos w=8u l=1u    ; threshold side
xmr3   RA    RA    VDD    VDD  sg13_hv_pmos w=4u l=1u    ; mirror
xmr4   RB    RA    VDD    VDD  sg13_hv_pmos w=4u l=1u    ; mirror, RB rises as OUT passes VREL
xmr5   RELB  RB    VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; gain stage
xmr6   RELB  NB    VSS    VSS  sg13_hv_nmos w=2u l=2u    ; 2 uA load
xmr7   REL   RELB  VSS    VSS  sg13_hv_nmos w=1u l=0.45u ; inverter
xmr8   REL   RELB  VDD    VDD  sg13_hv_pmos w=2u l=0.4u  ; inverter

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
