* ============================================================================
* ctrl.spice  Reset, transfer and flat-top phase logic
* ============================================================================

* ============================================================================
* Gate library
* ============================================================================

.subckt ctrl_inv a y vdd vss nw=0.6u nl=0.45u pw=1.2u pl=0.4u
xmp y a vdd vdd sg13_hv_pmos w={pw} l={pl}          ; sized by caller
xmn y a vss vss sg13_hv_nmos w={nw} l={nl}          ; sized by caller
.ends ctrl_inv

.subckt ctrl_nand2 a b y vdd vss nw=1u nl=0.45u pw=1.2u pl=0.4u
xmpa y   a vdd vdd sg13_hv_pmos w={pw} l={pl}       ; parallel pull-up
xmpb y   b vdd vdd sg13_hv_pmos w={pw} l={pl}       ; parallel pull-up
xmna y   a mid vss sg13_hv_nmos w={nw} l={nl}       ; stacked pair at twice the width
xmnb mid b vss vss sg13_hv_nmos w={nw} l={nl}       ; stacked pair at twice the width
.ends ctrl_nand2

.subckt ctrl_nand3 a b c y vdd vss nw=1.5u nl=0.45u pw=1.2u pl=0.4u
xmpa y    a vdd  vdd sg13_hv_pmos w={pw} l={pl}     ; parallel pull-up
xmpb y    b vdd  vdd sg13_hv_pmos w={pw} l={pl}     ; parallel pull-up
xmpc y    c vdd  vdd sg13_hv_pmos w={pw} l={pl}     ; parallel pull-up
xmna y    a mid1 vss sg13_hv_nmos w={nw} l={nl}     ; stack of three
xmnb mid1 b mid2 vss sg13_hv_nmos w={nw} l={nl}     ; stack of three
xmnc mid2 c vss  vss sg13_hv_nmos w={nw} l={nl}     ; stack of three
.ends ctrl_nand3

.subckt ctrl_nor2 a b y vdd vss nw=0.6u nl=0.45u pw=2.4u pl=0.4u
xmpa mid a vdd vdd sg13_hv_pmos w={pw} l={pl}       ; stacked pull-up, weak pmos
xmpb y   b mid vdd sg13_hv_pmos w={pw} l={pl}       ; stacked pull-up, weak pmos
xmna y   a vss vss sg13_hv_nmos w={nw} l={nl}       ; parallel pull-down
xmnb y   b vss vss sg13_hv_nmos w={nw} l={nl}       ; parallel pull-down
.ends ctrl_nor2

.subckt ctrl_nor3 a b c y vdd vss nw=0.6u nl=0.45u pw=3.6u pl=0.4u
xmpa mid1 a vdd  vdd sg13_hv_pmos w={pw} l={pl}     ; stack of three
xmpb mid2 b mid1 vdd sg13_hv_pmos w={pw} l={pl}     ; stack of three
xmpc y    c mid2 vdd sg13_hv_pmos w={pw} l={pl}     ; stack of three
xmna y    a vss  vss sg13_hv_nmos w={nw} l={nl}     ; parallel pull-down
xmnb y    b vss  vss sg13_hv_nmos w={nw} l={nl}     ; parallel pull-down
xmnc y    c vss  vss sg13_hv_nmos w={nw} l={nl}     ; parallel pull-down
.ends ctrl_nor3

* y = not (a1 and a2 or b)
.subckt ctrl_aoi21 a1 a2 b y vdd vss
xmpa1 mid a1 vdd vdd sg13_hv_pmos w=2.4u l=0.4u     ; parallel pair under b
xmpa2 mid a2 vdd vdd sg13_hv_pmos w=2.4u l=0.4u     ; parallel pair under b
xmpb  y   b  mid vdd sg13_hv_pmos w=2.4u l=0.4u     ; stacked with the pair
xmna1 y   a1 low vss sg13_hv_nmos w=1u   l=0.45u    ; stacked pair
xmna2 low a2 vss vss sg13_hv_nmos w=1u   l=0.45u    ; stacked pair
xmnb  y   b  vss vss sg13_hv_nmos w=1u   l=0.45u    ; set or clear input
.ends ctrl_aoi21

* y = not ((a1 or a2) and b)
.subckt ctrl_oai21 a1 a2 b y vdd vss
xmpa1 mid a1 vdd vdd sg13_hv_pmos w=2.4u l=0.4u     ; stacked pair
xmpa2 y   a2 mid vdd sg13_hv_pmos w=2.4u l=0.4u     ; stacked pair
xmpb  y   b  vdd vdd sg13_hv_pmos w=1.2u l=0.4u     ; clear input
xmna1 low a1 vss vss sg13_hv_nmos w=1u   l=0.45u    ; parallel pair over b
xmna2 low a2 vss vss sg13_hv_nmos w=1u   l=0.45u    ; parallel pair over b
xmnb  y   b  low vss sg13_hv_nmos w=1u   l=0.45u    ; stacked with the pair
.ends ctrl_oai21

* inverting, about 1.2 V of hysteresis at 3.3 V
.subckt ctrl_schmitt a y vdd vss
xmp1 ptop a  vdd  vdd sg13_hv_pmos w=2u   l=0.4u    ; input stack
xmp2 y    a  ptop vdd sg13_hv_pmos w=2u   l=0.4u    ; input stack
xmp3 ptop y  vss  vdd sg13_hv_pmos w=1u   l=0.4u    ; feedback sets the upper trip
xmn1 nbot a  vss  vss sg13_hv_nmos w=0.6u l=0.45u   ; input stack
xmn2 y    a  nbot vss sg13_hv_nmos w=0.6u l=0.45u   ; input stack
xmn3 nbot y  vdd  vss sg13_hv_nmos w=0.6u l=0.45u   ; feedback sets the lower trip
.ends ctrl_schmitt

* ============================================================================
* Phase logic
* ============================================================================

.subckt ctrl SAT CLAMP DRIFT RST HOLD XFER TAC_RST FT_VALID PILEUP PON IB_CTL VDD VSS FAST

* bias reference and timer sources
* Each timer source is steered, never switched off, so the mirror stays in
* saturation and IB_CTL sees no kick. Two of them dump 1 uA each at idle.
xmbias  IB_CTL IB_CTL VDD VDD sg13_hv_pmos w=2u l=4u    ; diode for 1 uA, long for mirror match
xmsrcx  xsrc   IB_CTL VDD VDD sg13_hv_pmos w=2u l=4u    ; transfer timer source, 1:1
xmsrcf  fsrc   IB_CTL VDD VDD sg13_hv_pmos w=2u l=4u    ; flat-top timer source, 1:1
xmsrcr  rsrc   IB_CTL VDD VDD sg13_hv_pmos w=2u l=4u    ; recovery timer source, 1:1
xcbias  VDD    IB_CTL cap_cmim w=18u l=18u               ; 0.5 pF steadies the gate line against switch edges

* ----------------------------------------------------------------------------
* Power-on one-shot
* ----------------------------------------------------------------------------

* The ramp starts empty with the supply and charges from a fifth of a timer
* source, so PON is high from the first volts of VDD until about 30 us after
* the supply starts. It is timed from that start, not from a supply level:
* a VDD that rises much more slowly than in 10 us is still low when PON
* ends (datasheet, section 3). A
* long-channel inverter senses the ramp, as in the other timers; a Schmitt
* trigger snapping on the capacitor node stopped ngspice's transient.
xmpo1   pramp   IB_CTL pstack1 VDD sg13_hv_pmos w=2u l=4u  ; stack of five timer units, about 0.2 uA
xmpo2   pstack1 IB_CTL pstack2 VDD sg13_hv_pmos w=2u l=4u  ; unit
xmpo3   pstack2 IB_CTL pstack3 VDD sg13_hv_pmos w=2u l=4u  ; unit
xmpo4   pstack3 IB_CTL pstack4 VDD sg13_hv_pmos w=2u l=4u  ; unit
xmpo5   pstack4 IB_CTL VDD     VDD sg13_hv_pmos w=2u l=4u  ; unit
xcpo    pramp   VSS    cap_cmim w=52u l=52u                ; 4 pF, about 30 us to mid-supply
xipo1   pramp   pon_a   VDD VSS ctrl_inv nw=0.5u nl=2u pw=1.5u pl=2u
xipo2   pon_a   pon_b   VDD VSS ctrl_inv
xipo3   pon_b   pon_i   VDD VSS ctrl_inv
xipo4   pon_i   pon_n   VDD VSS ctrl_inv nw=1u pw=2u
xipo5   pon_n   PON     VDD VSS ctrl_inv nw=2u pw=4u

* input conditioning
xisat1  SAT     sat_n   VDD VSS ctrl_inv nw=1u pw=2u
xisat2  sat_n   sat_b   VDD VSS ctrl_inv nw=1u pw=2u
xsclamp CLAMP   clamp_n VDD VSS ctrl_schmitt
xiclamp clamp_n clamp_b VDD VSS ctrl_inv
xsdrift DRIFT   drift_n VDD VSS ctrl_schmitt
xidrift drift_n drift_b VDD VSS ctrl_inv

* ----------------------------------------------------------------------------
* Hold latch and transfer timer
* ----------------------------------------------------------------------------

* set by SAT, cleared at the end of the transfer
xlhold  hold_q  xdone_n sat_b hold_n VDD VSS ctrl_aoi21
xihold  hold_n  hold_q  VDD VSS ctrl_inv

* The run gate sees hold_q with a trip point near 0.9 V, well below the latch's
* own. A latch parked at mid-rail therefore starts the timer that clears it,
* which leaves idle as the only operating point.
xnxrun  hold_q sat_n xrun_n VDD VSS ctrl_nand2 nw=4u pw=0.42u pl=2u

xmxsw   xramp  xrun_n xsrc  xsrc sg13_hv_pmos w=1u   l=0.4u  ; own well, body effect would eat the headroom
xmxdump VSS    xfer_i xsrc  xsrc sg13_hv_pmos w=1u   l=0.4u  ; steers the idle current to ground
xmxdis  xramp  xrun_n VSS   VSS sg13_hv_nmos w=1u   l=0.45u  ; ramp discharge
xcx     xramp  VSS    cap_cmim w=20u l=20u                   ; 0.6 pF for about 1 us

xixt1   xramp  xt1     VDD VSS ctrl_inv nw=0.5u nl=2u pw=1.5u pl=2u
xixt2   xt1    xt2     VDD VSS ctrl_inv
xixt3   xt2    xdone_n VDD VSS ctrl_inv

* ----------------------------------------------------------------------------
* TAC reset latch and flat-top timer
* ----------------------------------------------------------------------------

* cleared by SAT, which wins; set only when the flat-top timer expires
xltac   fdone  tac_q   sat_n  tac_n VDD VSS ctrl_oai21
xitac   tac_n  pon_n  tac_q   VDD VSS ctrl_nand2          ; PON holds the latch set

* Flat top runs whenever TAC_RST is low and neither SAT nor the hold latch is
* active. The low trip point on tac_n again makes any non-idle DC state start
* the timer that returns the latch to idle.
xnfrun  tac_n sat_n hold_n frun_n VDD VSS ctrl_nand3 nw=6u pw=0.42u pl=2u

xmfsw   framp  frun_n fsrc  fsrc sg13_hv_pmos w=1u   l=0.4u  ; own well, body effect would eat the headroom
xmfdump VSS    ft_i   fsrc  fsrc sg13_hv_pmos w=1u   l=0.4u  ; steers the idle current to ground
xmfdis  framp  frun_n VSS   VSS sg13_hv_nmos w=1u   l=0.45u  ; ramp discharge
xcf     framp  VSS    cap_cmim w=40u l=40u                   ; 2.4 pF for about 3 us

xift1   framp  ft1     VDD VSS ctrl_inv nw=0.5u nl=2u pw=1.5u pl=2u
xift2   ft1    fdone   VDD VSS ctrl_inv

* ----------------------------------------------------------------------------
* Recovery window after TAC_RST rises
* ----------------------------------------------------------------------------

xirrun  tac_q  rrun_n  VDD VSS ctrl_inv
xmrsw   rramp  rrun_n rsrc  rsrc sg13_hv_pmos w=1u   l=0.4u  ; own well, as above
xmrdump VSS    tac_q  rsrc  rsrc sg13_hv_pmos w=1u   l=0.4u  ; steers the idle current to ground
xmrdis  rramp  rrun_n VSS   VSS sg13_hv_nmos w=1u   l=0.45u  ; ramp discharge
xcr     rramp  VSS    cap_cmim w=19u l=19u                   ; 0.54 pF, 0.5 us or more at the fast corner

xirt1   rramp  rt1     VDD VSS ctrl_inv nw=0.5u nl=2u pw=1.5u pl=2u
xirt2   rt1    rdone   VDD VSS ctrl_inv
xnrec   rrun_n rdone   recent VDD VSS ctrl_nor2

* ----------------------------------------------------------------------------
* Over-range timer
* ----------------------------------------------------------------------------

* The pad's diodes on IN take an over-range charge before the clamp conducts,
* so the length of the reset is timed as well. SAT stays high for 8.8 to
* 9.3 us after 20.56 pC and for 11.7 us or more after two 20 pC events 1 us
* apart. The ramp crosses the sense inverter after 9.9 to 12.5 us over the
* corners, and after half that in FAST, where the second stack doubles the
* current. Both stacks are switched off between resets, so the timer draws no
* idle current.
xmlu1   lstack1 IB_CTL VDD     VDD sg13_hv_pmos w=2u l=4u  ; stack of four timer units, about 0.3 uA
xmlu2   lstack2 IB_CTL lstack1 VDD sg13_hv_pmos w=2u l=4u  ; unit
xmlu3   lstack3 IB_CTL lstack2 VDD sg13_hv_pmos w=2u l=4u  ; unit
xmlu4   lsrc    IB_CTL lstack3 VDD sg13_hv_pmos w=2u l=4u  ; unit
xmlf1   lfast1  IB_CTL VDD     VDD sg13_hv_pmos w=2u l=4u  ; equal stack for FAST
xmlf2   lfast2  IB_CTL lfast1  VDD sg13_hv_pmos w=2u l=4u  ; unit
xmlf3   lfast3  IB_CTL lfast2  VDD sg13_hv_pmos w=2u l=4u  ; unit
xmlf4   lfsrc   IB_CTL lfast3  VDD sg13_hv_pmos w=2u l=4u  ; unit
xnlfast sat_b   FAST   lfrun_n VDD VSS ctrl_nand2
xmlsw   lramp   sat_n  lsrc    lsrc sg13_hv_pmos w=1u l=0.4u  ; own well, as above
xmlfsw  lramp   lfrun_n lfsrc  lfsrc sg13_hv_pmos w=1u l=0.4u ; own well, as above
xmldis  lramp   sat_n  VSS     VSS sg13_hv_nmos w=1u l=0.45u  ; ramp discharge
xcl     lramp   VSS    cap_cmim w=39u l=39u                   ; 2.3 pF

xilt1   lramp   lt1     VDD VSS ctrl_inv nw=0.5u nl=2u pw=1.5u pl=2u
xilt2   lt1     long    VDD VSS ctrl_inv

* ----------------------------------------------------------------------------
* Pile-up detection
* ----------------------------------------------------------------------------

* phase decode
xixfer  xrun_n xfer_i  VDD VSS ctrl_inv
xift    frun_n ft_i    VDD VSS ctrl_inv
* PON counts as busy, so an event that arrives during power-on is flagged.
xnwin   recent  pon_i   window_n VDD VSS ctrl_nor2
xiwin   window_n window VDD VSS ctrl_inv
xnbusy  xfer_i ft_i    window busy_n VDD VSS ctrl_nor3

* XFER and FT_VALID drop as soon as SAT rises, so the busy flag is stretched
* by a slow pull-down into about 50 ns before it is compared with SAT.
xmbup   busy_d busy_n  VDD   VDD sg13_hv_pmos w=1u   l=0.4u  ; fast rise
xmbdn   busy_d busy_n  VSS   VSS sg13_hv_nmos w=0.3u l=6u    ; slow fall for the stretch
xcb     busy_d VSS     cap_cmim w=8u l=8u                    ; 96 fF stretch load

xnpt1   drift_b busy_d  trig_n  VDD VSS ctrl_nor2
xnpt2   trig_n  sat_n   trig    VDD VSS ctrl_nor2
xnpset  clamp_b trig    long    pset_n VDD VSS ctrl_nor3
xipset  pset_n  pset    VDD VSS ctrl_inv

* Set wins. The clear waits for the FT_VALID pin to fall, so PILEUP covers the
* whole flat top even though TAC_RST rises a few ns earlier.
xiftlow FT_VALID ft_low  VDD VSS ctrl_inv
xnpclr  tac_q   ft_low  keep   VDD VSS ctrl_nand2
xlpile  pile_q  keep    pset   pile_n VDD VSS ctrl_aoi21
xipile  pile_n  pon_i   pile_q  VDD VSS ctrl_nor2     ; PON clears the latch

* ----------------------------------------------------------------------------
* RST release after TAC_RST
* ----------------------------------------------------------------------------

* RST waits for the TAC_RST pin itself to fall below about 1 V and then for a
* weak pull-down on 120 fF, so the TAC is released before the sinks turn on.
xitsen  TAC_RST tac_low VDD VSS ctrl_inv nw=2u pw=0.42u pl=2u
xmdup   dly     tac_low VDD VDD sg13_hv_pmos w=1u   l=0.4u   ; fast reset of the delay
xmddn   dly     tac_low VSS VSS sg13_hv_nmos w=0.3u l=8u     ; slow fall sets the lag
xcd     dly     VSS     cap_cmim w=9u l=9u                   ; 120 fF delay load
xidly   dly     tac_gone VDD VSS ctrl_inv
xnrst   sat_b   tac_gone pon_n rst_n VDD VSS ctrl_nand3  ; no reset during PON

* ============================================================================
* Output drivers
* ============================================================================

xnhold  sat_n   hold_n  hold_i   VDD VSS ctrl_nand2
xohold1 hold_i  hold_b  VDD VSS ctrl_inv
xohold2 hold_b  HOLD    VDD VSS ctrl_inv nw=2u pw=4u

xoxfer1 xfer_i  xfer_b  VDD VSS ctrl_inv
xoxfer2 xfer_b  XFER    VDD VSS ctrl_inv nw=2u pw=4u

xoft1   ft_i    ft_b    VDD VSS ctrl_inv
xoft2   ft_b    FT_VALID VDD VSS ctrl_inv nw=2u pw=4u

xotac1  tac_q   tac_b   VDD VSS ctrl_inv
xotac2  tac_b   TAC_RST VDD VSS ctrl_inv nw=2u pw=4u

xorst   rst_n   RST     VDD VSS ctrl_inv nw=2u pw=4u

xopile1 pile_q  pile_b  VDD VSS ctrl_inv
xopile2 pile_b  PILEUP  VDD VSS ctrl_inv nw=2u pw=4u

.ends ctrl
