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
* The 10 nA tail limits the slew of X to about 10 mV/us. Feedback is taken
* from FILT ahead of S_H, so FILT keeps following OUT during a hold and
* meets X again with little charge sharing.

* tail
* The OUT edge of an event pulls ftail down through the overlap of xfin1,
* and xfin2 would refill it from X before S_H opens. The 200 fF on ftail
* stretches that refill to about 1 us, so the charge comes from FILT.
xftail   ftail    VB_LPF   VSS      VSS  sg13_hv_nmos w=1u    l=200u  ; 10 nA, 1/10 of the reference
xctail   ftail    VSS      cap_cmim      w=11.5u l=11.5u                ; 200 fF

* input pair
xfin1    fmir     OUT      ftail    VSS  sg13_hv_nmos w=2u    l=8u    ; long against DIBL offset
xfin2    FILT     FILT     ftail    VSS  sg13_hv_nmos w=2u    l=8u    ; matched to xfin1

* mirror load
xfld1    fmir     fmir     VDD      VDD  sg13_hv_pmos w=4u    l=10u   ; long for gain
xfld2    FILT     fmir     VDD      VDD  sg13_hv_pmos w=4u    l=10u   ; matched to xfld1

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

* DRIFT = NOT((lowok AND highok) OR HOLD)
xdn1     DRIFT    lowok    dmid     VSS  sg13_hv_nmos w=0.35u l=4u    ; crossbar limit
xdn2     dmid     highok   VSS      VSS  sg13_hv_nmos w=0.35u l=4u    ; crossbar limit
xdn3     DRIFT    HOLD     VSS      VSS  sg13_hv_nmos w=1u    l=0.45u ; fast clear on HOLD
xdp1     dtop     lowok    VDD      VDD  sg13_hv_pmos w=0.35u l=4u    ; crossbar limit
xdp2     dtop     highok   VDD      VDD  sg13_hv_pmos w=0.35u l=4u    ; crossbar limit
xdp3     DRIFT    HOLD     dtop     VDD  sg13_hv_pmos w=2u    l=0.45u ; logic drive

.ends baseline
