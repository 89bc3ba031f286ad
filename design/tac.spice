* ============================================================================
* tac.spice  TAC integrator with offset reset
* ============================================================================

.subckt tac SUM TAC_OUT TAC_RST VREF_TAC VTAC_LOW IB_TAC VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmbias    IB_TAC    IB_TAC    VDD       VDD      sg13_hv_pmos w=12.5u l=2u    ; 5 uA reference diode
xmbn_src  bias_n    IB_TAC    VDD       VDD      sg13_hv_pmos w=2.5u  l=2u    ; 1 uA to the NMOS line
xmbn      bias_n    bias_n    VSS       VSS      sg13_hv_nmos w=2u    l=2u    ; NMOS bias diode

* ----------------------------------------------------------------------------
* Op-amp
* ----------------------------------------------------------------------------

* input pair
xmtail    tail      IB_TAC    VDD       VDD      sg13_hv_pmos w=15u   l=2u    ; 6 uA tail for slew
xminm     mirror    minus     tail      VDD      sg13_hv_pmos w=4u    l=2u    ; low gm/Id for slew rate
xminp     stage1    plus      tail      VDD      sg13_hv_pmos w=4u    l=2u    ; matched to xminm
xmldm     mirror    mirror    VSS       VSS      sg13_hv_nmos w=2u    l=4u    ; long for gain
xmldp     stage1    mirror    VSS       VSS      sg13_hv_nmos w=2u    l=4u    ; matched to xmldm

* output stage
xmoutn    TAC_OUT   stage1    VSS       VSS      sg13_hv_nmos w=60u   l=1u    ; wide, swings down to 0.3 V
xmoutp    TAC_OUT   IB_TAC    VDD       VDD      sg13_hv_pmos w=40u   l=2u    ; 16 uA, 0.3 V headroom

* compensation
xcc       TAC_OUT   comp                         cap_cmim w=20u   l=20u       ; 0.6 pF Miller
xrz       comp      stage1    VSS                rhigh    w=1u    l=5u        ; about 7 kohm nulling zero

* ----------------------------------------------------------------------------
* Integration capacitor
* ----------------------------------------------------------------------------
xctac     SUM       TAC_OUT                      cap_cmim w=81.6u l=81.6u     ; 10 pF, 0.1 V/pC
xcsum     SUM       VSS                          cparasitic c=50f             ; wire load on the TAC summing node

* ----------------------------------------------------------------------------
* Input selection
* ----------------------------------------------------------------------------

* In reset the op-amp buffers VTAC_LOW onto TAC_OUT, where its NMOS output can sink the
* C_TAC charge, and the follower below holds SUM. Offsets of the two set the reset level.
* The input switches follow TAC_RST and its complement directly, so neither op-amp
* input is ever left floating; a floating input stopped the channel's operating point.
* Their edges can overlap for one inverter delay, briefly joining SUM to TAC_OUT and the
* two references. The charge moved then is part of the release pedestal, which the
* channel benches take as the reset level of each event.
xsa       SUM       rst_b     minus     VSS      sg13_hv_nmos w=1u    l=0.45u ; small, injects into SUM
xsb       TAC_OUT   TAC_RST   minus     VSS      sg13_hv_nmos w=1u    l=0.45u ; small switch
xsc       VREF_TAC  rst_b     plus      VSS      sg13_hv_nmos w=1u    l=0.45u ; small switch
xsd       VTAC_LOW  TAC_RST   plus      VSS      sg13_hv_nmos w=1u    l=0.45u ; small switch

* ----------------------------------------------------------------------------
* Summing node follower
* ----------------------------------------------------------------------------

* The shifter well is tied to its source so that its Vsg tracks the follower's Vgs.
xmshsrc   shift     IB_TAC    VDD       VDD      sg13_hv_pmos w=2.5u  l=2u    ; 1 uA
xmshift   VSS       VREF_TAC  shift     shift    sg13_hv_pmos w=2.4u  l=1u    ; centres SUM on VREF_TAC in reset
xcshift   shift     VSS                          cap_cmim w=18u   l=18u       ; holds the follower gate

xmfollow  VDD       shift     follow    VSS      sg13_hv_nmos w=40u   l=1u    ; sources the C_TAC offset charge
xmfsink   follow    bias_n    fsink     VSS      sg13_hv_nmos w=20u   l=2u    ; 10 uA in reset only
xmfen     fsink     reset     VSS       VSS      sg13_hv_nmos w=2u    l=0.45u ; gates the follower sink
xsf       follow    reset     SUM       VSS      sg13_hv_nmos w=2u    l=0.45u ; small switch

* ----------------------------------------------------------------------------
* Clear switches
* ----------------------------------------------------------------------------
xsshort   SUM       clear     TAC_OUT   VSS      sg13_hv_nmos w=4u    l=0.45u ; empties C_TAC locally
xsdiode   stage1    clear     TAC_OUT   VSS      sg13_hv_nmos w=1u    l=0.45u ; output device as a diode

* ----------------------------------------------------------------------------
* Phase logic
* ----------------------------------------------------------------------------

* reset complement
xirp      rst_b     TAC_RST   VDD       VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xirn      rst_b     TAC_RST   VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

* non-overlapping phases
xnip1     nia       TAC_RST   VDD       VDD      sg13_hv_pmos w=2u    l=0.4u  ; doubled for the series stack
xnip2     integrate reset_d   nia       VDD      sg13_hv_pmos w=2u    l=0.4u  ; doubled for the series stack
xnin1     integrate TAC_RST   VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic
xnin2     integrate reset_d   VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

xnrp1     nra       rst_b     VDD       VDD      sg13_hv_pmos w=2u    l=0.4u  ; doubled for the series stack
xnrp2     reset     integrate_d nra     VDD      sg13_hv_pmos w=2u    l=0.4u  ; doubled for the series stack
xnrn1     reset     rst_b     VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic
xnrn2     reset     integrate_d VSS     VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

xdi1p     integrate_b integrate VDD     VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xdi1n     integrate_b integrate VSS     VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic
xdi2p     integrate_d integrate_b VDD   VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xdi2n     integrate_d integrate_b VSS   VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

xdr1p     reset_b   reset     VDD       VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xdr1n     reset_b   reset     VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic
xdr2p     reset_d   reset_b   VDD       VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xdr2n     reset_d   reset_b   VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

* clear pulse
* Only the falling edge of the slow node is starved, so the clear pulse follows the start of
* reset and ends at once when reset is released.
xslp      slow      reset     VDD       VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xsln      slow      reset     starve    VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic
xstarve   starve    bias_n    VSS       VSS      sg13_hv_nmos w=10u   l=2u    ; 5 uA, clear lasts about 50 ns
xcslow    slow      VSS                          cap_cmim w=8u    l=8u        ; 100 fF delay capacitor

xsdp      settled   slow      VDD       VDD      sg13_hv_pmos w=1u    l=0.4u  ; minimum logic
xsdn      settled   slow      VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

xclp1     cla       reset_b   VDD       VDD      sg13_hv_pmos w=2u    l=0.4u  ; doubled for the series stack
xclp2     clear     settled   cla       VDD      sg13_hv_pmos w=2u    l=0.4u  ; doubled for the series stack
xcln1     clear     reset_b   VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic
xcln2     clear     settled   VSS       VSS      sg13_hv_nmos w=0.5u  l=0.45u ; minimum logic

.ends tac
