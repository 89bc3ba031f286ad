* ============================================================================
* bias.spice  Channel currents and references from IBIAS
* ============================================================================

.subckt bias IBIAS IB_CSP IB_CMP IB_TAC IB_CTL VREF_IN VREF_TAC VTAC_LOW VQ_REP
+ VB_LPF VSW_FB VB_FB PON VDD VSS

* ----------------------------------------------------------------------------
* Input diode and block currents
* ----------------------------------------------------------------------------
xmn0   IBIAS IBIAS VSS   VSS  sg13_hv_nmos w=8u l=2u    ; 10 uA from the bench
xcib   IBIAS VSS         cap_cmim w=20u l=20u           ; filters the input current's noise
xmcsp1 IB_CSP IBIAS VSS  VSS  sg13_hv_nmos w=8u l=2u    ; 10 uA
xmtac  IB_TAC IBIAS VSS  VSS  sg13_hv_nmos w=4u l=2u    ; 5 uA
xmcmp  IB_CMP IBIAS VSS  VSS  sg13_hv_nmos w=1.6u l=2u  ; 2 uA
xmctl  IB_CTL IBIAS VSS  VSS  sg13_hv_nmos w=0.8u l=2u  ; 1 uA
xmpd   PB    IBIAS VSS   VSS  sg13_hv_nmos w=8u l=2u    ; 10 uA into the PMOS diode
xmp0   PB    PB    VDD   VDD  sg13_hv_pmos w=8u l=2u    ; PMOS reference

* ----------------------------------------------------------------------------
* CSP quiescent level replica and input reference
* ----------------------------------------------------------------------------
xmpq   VQ_REP PB   VDD   VDD  sg13_hv_pmos w=4u l=10u   ; about 1 uA, sized as the CSP level shift's source for match
xmq    VQ_REP VQ_REP VR  VSS  sg13_hv_nmos w=2u l=20u   ; replica of the level-shift follower, 40 um2
xmps   VSW_FB PB   VDD   VDD  sg13_hv_pmos w=0.8u l=2u  ; 1 uA
xmsr   VSW_FB VSW_FB VR  VSS  sg13_hv_nmos w=1u l=1u    ; switch replica, about 0.15 V overdrive
xmr1   VR    VR    VSS   VSS  sg13_hv_nmos w=3u l=1u    ; VREF_IN near 0.7 V at 2 uA, unit 1 of 2
xmr2   VR    VR    VSS   VSS  sg13_hv_nmos w=3u l=1u    ; unit 2 of 2
xmfl   VREF_IN VB_FB VR  VR   sg13_hv_pmos w=0.15u l=100u ; 7.5 pA at most, 3.5 Gohm near zero; small gate for low gate noise
xcref  VREF_IN VSS       cap_cmim w=81.6u l=81.6u       ; 10 pF, 35 ms with the 3.5 Gohm

* ----------------------------------------------------------------------------
* Power-on bypass
* ----------------------------------------------------------------------------
xmbyp  VREF_IN PON VR    VSS  sg13_hv_nmos w=1u l=0.45u ; bypasses the 35 ms filter during PON

* ----------------------------------------------------------------------------
* Feedback resistor gate
* ----------------------------------------------------------------------------
xmfr   VB_FB VB_FB VR    VR   sg13_hv_pmos w=4u l=4u    ; 270 x the feedback device at 5 nA, own well
xmfs   VB_FB VB_LPF VSS  VSS  sg13_hv_nmos w=0.5u l=200u ; 5 nA, 1/20 of the 100 nA diode
xcfb   VB_FB VSS         cap_cmim w=10u l=10u           ; quiet gate

* ----------------------------------------------------------------------------
* Baseline filter bias
* ----------------------------------------------------------------------------
xmpl   VB_LPF PB   VDD   VDD  sg13_hv_pmos w=0.8u l=16u ; about 100 nA
xmnl   VB_LPF VB_LPF VSS VSS  sg13_hv_nmos w=1u l=20u   ; 100 nA diode

* ----------------------------------------------------------------------------
* TAC references
* ----------------------------------------------------------------------------
xmpt   VREF_TAC PB   VDD VDD  sg13_hv_pmos w=1.6u l=2u  ; 2 uA down the string
xrt1   VREF_TAC VTAC_LOW VSS  rhigh w=1u l=92u          ; 150 kohm with its heads
xrt2   VTAC_LOW VSS  VSS      rhigh w=1u l=92u          ; 150 kohm with its heads
xctl1  VREF_TAC VSS       cap_cmim w=20u l=20u          ; decoupling
xctl2  VTAC_LOW VSS       cap_cmim w=20u l=20u          ; decoupling

.ends bias
