* ============================================================================
* baseline.spice  Baseline memory with hold, transfer and drift flag
* ============================================================================

.subckt baseline OUT SUM X HOLD XFER DRIFT VB_LPF VDD VSS

* ============================================================================
* Memory capacitor
* ============================================================================
xclpf    X        SUM      cap_cmim   w=25.8u l=25.8u            ; 1 pF C_LPF
xcwire   X        VSS      cparasitic c=30f                      ; wire estimate

* ============================================================================
* Tracking filter
* ============================================================================
* The gate of xmr is held one replica V_SG below FILT, so when OUT falls xmr
* saturates at the 20 nA of one replica unit at any level of FILT. X slews
* at about 20 mV/us and then settles with a time constant of about 4 us
* (1/(beta*Vov) with C_LPF). When OUT rises above FILT, OUT becomes the
* source and the current is not limited.

* pseudo-resistor
xmr      OUT      RG       FILT     FILT sg13_hv_pmos w=0.5u  l=10u   ; one replica unit, 20 nA at the replica's V_SG

* buffer of FILT
* The balance sink on the diode side draws the same 100 nA as the replica
* sink on the output side, so both inputs carry equal current and the
* buffer adds no systematic offset to the replica's V_SG.
xlstail1 lstail   VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=20u   ; 100 nA unit
xlstail2 lstail   VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=20u   ; 100 nA unit
xlsin1   lsmir    FILT     lstail   VSS  sg13_hv_nmos w=2u    l=4u    ; input pair
xlsin2   LS       LS       lstail   VSS  sg13_hv_nmos w=2u    l=4u    ; matched to xlsin1
xlsld1   lsmir    lsmir    VDD      VDD  sg13_hv_pmos w=2u    l=10u   ; 200 nA mirror
xlsld2   LS       lsmir    VDD      VDD  sg13_hv_pmos w=2u    l=10u   ; matched to xlsld1
xlsbal   lsmir    VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=20u   ; balance sink, 100 nA unit

* replica, five units of xmr at 20 nA each
xrep1    RG       RG       LS       LS   sg13_hv_pmos w=0.5u  l=10u   ; replica unit
xrep2    RG       RG       LS       LS   sg13_hv_pmos w=0.5u  l=10u   ; replica unit
xrep3    RG       RG       LS       LS   sg13_hv_pmos w=0.5u  l=10u   ; replica unit
xrep4    RG       RG       LS       LS   sg13_hv_pmos w=0.5u  l=10u   ; replica unit
xrep5    RG       RG       LS       LS   sg13_hv_pmos w=0.5u  l=10u   ; replica unit
xrsink   RG       VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=20u   ; 100 nA unit

* ============================================================================
* Switches
* ============================================================================

* control complements
xhinvn   HOLDB    HOLD     VSS      VSS  sg13_hv_nmos w=1u    l=0.45u ; edge of a few ns
xhinvp   HOLDB    HOLD     VDD      VDD  sg13_hv_pmos w=2u    l=0.4u  ; edge of a few ns
xtinvn   XFERB    XFER     VSS      VSS  sg13_hv_nmos w=1u    l=0.45u ; edge of a few ns
xtinvp   XFERB    XFER     VDD      VDD  sg13_hv_pmos w=2u    l=0.4u  ; edge of a few ns

* S_H, open while HOLD is high
xshn     FILT     HOLDB    X        VSS  sg13_hv_nmos w=0.35u l=0.45u ; minimum, low injection
xshp     FILT     HOLD     X        VDD  sg13_hv_pmos w=0.35u l=0.4u  ; minimum, low injection

* S_T, closed while XFER is high
xstn     OUT      XFER     X        VSS  sg13_hv_nmos w=0.35u l=0.45u ; minimum, low injection
xstp     OUT      XFERB    X        VDD  sg13_hv_pmos w=0.7u  l=0.4u  ; carries most near 2 V

* ============================================================================
* Drift window
* ============================================================================
* Each pair is weighted 2:1, which sets a built-in offset of n*U_T*ln(2),
* about 20 mV, so no reference voltage is needed. The X devices sit on the
* diode side of their mirrors. Their drains then barely move during an
* event, and their gate-drain overlap cannot pull the held X.

* low side, OUT below X
xlotail  ltail    VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=40u   ; 50 nA for a response of a few us
xloinx   lmir     X        ltail    VSS  sg13_hv_nmos w=2u    l=2u    ; single unit
xloina   lout     OUT      ltail    VSS  sg13_hv_nmos w=2u    l=2u    ; weighted side, unit 1 of 2
xloinb   lout     OUT      ltail    VSS  sg13_hv_nmos w=2u    l=2u    ; weighted side, unit 2 of 2
xlold1   lmir     lmir     VDD      VDD  sg13_hv_pmos w=2u    l=4u    ; mirror load
xlold2   lout     lmir     VDD      VDD  sg13_hv_pmos w=2u    l=4u    ; mirror load
xlocs    lowok    lout     VDD      VDD  sg13_hv_pmos w=1u    l=1u    ; small gate on lout
xlosink  lowok    VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=80u   ; 25 nA

* high side, OUT above X
xhitail  htail    VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=40u   ; 50 nA for a response of a few us
xhiinx1  hmir     X        htail    VSS  sg13_hv_nmos w=2u    l=2u    ; weighted side, unit 1 of 2
xhiinx2  hmir     X        htail    VSS  sg13_hv_nmos w=2u    l=2u    ; weighted side, unit 2 of 2
xhiino   hout     OUT      htail    VSS  sg13_hv_nmos w=2u    l=2u    ; single unit
xhild1   hmir     hmir     VDD      VDD  sg13_hv_pmos w=2u    l=4u    ; mirror load
xhild2   hout     hmir     VDD      VDD  sg13_hv_pmos w=2u    l=4u    ; mirror load
xhics    highflag hout     VDD      VDD  sg13_hv_pmos w=1u    l=1u    ; small gate on hout
xhisink  highflag VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=80u   ; 25 nA

* flag logic
* The flags ramp slowly, so the gates they drive are long to keep the
* crossbar current below 10 uA.
xokn     highok   highflag VSS      VSS  sg13_hv_nmos w=0.35u l=8u    ; crossbar limit
xokp     highok   highflag VDD      VDD  sg13_hv_pmos w=0.35u l=4u    ; crossbar limit

* window = NOT((lowok AND highok) OR HOLD)
xdn1     window   lowok    dmid     VSS  sg13_hv_nmos w=0.35u l=4u    ; crossbar limit
xdn2     dmid     highok   VSS      VSS  sg13_hv_nmos w=0.35u l=4u    ; crossbar limit
xdn3     window   HOLD     VSS      VSS  sg13_hv_nmos w=1u    l=0.45u ; fast clear on HOLD
xdp1     dtop     lowok    VDD      VDD  sg13_hv_pmos w=0.35u l=4u    ; crossbar limit
xdp2     dtop     highok   VDD      VDD  sg13_hv_pmos w=0.35u l=4u    ; crossbar limit
xdp3     window   HOLD     dtop     VDD  sg13_hv_pmos w=2u    l=0.45u ; logic drive

* output buffer
* window follows the slow flags and would reach the control logic as a ramp
* of some 100 ns. Two inverters square it up, so the Schmitt trigger in the
* control logic switches on a clean edge.
xdbn1    windowb  window   VSS      VSS  sg13_hv_nmos w=0.35u l=4u    ; crossbar limit
xdbp1    windowb  window   VDD      VDD  sg13_hv_pmos w=0.35u l=2u    ; crossbar limit
xdbn2    DRIFT    windowb  VSS      VSS  sg13_hv_nmos w=1u    l=0.45u ; logic drive
xdbp2    DRIFT    windowb  VDD      VDD  sg13_hv_pmos w=2u    l=0.4u  ; logic drive

.ends baseline
