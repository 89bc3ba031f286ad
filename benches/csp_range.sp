csp_range: comparator trip charge, CSP linearity and output floor
* ============================================================================
* csp_range.sp  Trip charge, linearity and output floor of the CSP
* ============================================================================
* Three CSP cores with their comparators, each on its own bias. Core A takes a
* slow constant current until SAT rises. Core B takes one 1.2 pC event and core
* C four 0.3 pC events 4 us apart. Core D has its sinks held off and takes a
* faster ramp; its output floor is the output level at which the loop lets IN
* rise 2 mV above idle.

vdd    vdd    0      {vdd}

* ----------------------------------------------------------------------------
* Core A, slow ramp to the trip
* ----------------------------------------------------------------------------
ibiasa vdd    ibiasa 10u
rbiasa vdd    ibiasa 1g
xbiasa ibiasa ib_cspa ib_cmpa ib_taca ib_ctla vref_ina vref_taca vtac_lowa vq_repa vb_lpfa vsw_fba vb_fba 0 vdd 0 bias
xcspa  ina ina outa 0 sata clampa 0 vref_ina vsw_fba vb_fba ib_cspa vdd 0 0 csp
xcmpa  outa   vq_repa sata ib_cmpa vdd 0 0 comparator
rtacia ib_taca vdd   1
rctlia ib_ctla vdd   1
couta  outa   0      2p
cdeta  deta   0      4p
rdeta  deta   ina    50
xctsta ina    testa  cap_cmim w=25.8u l=25.8u
rtesta testa  0      50
ideta  0      deta   pwl(0 0 2u 0 2.01u 0.1u)

* ----------------------------------------------------------------------------
* Core B, one 1.2 pC event
* ----------------------------------------------------------------------------
ibiasb vdd    ibiasb 10u
rbiasb vdd    ibiasb 1g
xbiasb ibiasb ib_cspb ib_cmpb ib_tacb ib_ctlb vref_inb vref_tacb vtac_lowb vq_repb vb_lpfb vsw_fbb vb_fbb 0 vdd 0 bias
xcspb  inb inb outb 0 satb clampb 0 vref_inb vsw_fbb vb_fbb ib_cspb vdd 0 0 csp
xcmpb  outb   vq_repb satb ib_cmpb vdd 0 0 comparator
rtacib ib_tacb vdd   1
rctlib ib_ctlb vdd   1
coutb  outb   0      2p
cdetb  detb   0      4p
rdetb  detb   inb    50
xctstb inb    testb  cap_cmim w=25.8u l=25.8u
rtestb testb  0      50
idetb  0      detb   pulse(0 {1.2p/10n} 2u 1n 1n 9n 1)

* ----------------------------------------------------------------------------
* Core C, four 0.3 pC events
* ----------------------------------------------------------------------------
ibiasc vdd    ibiasc 10u
rbiasc vdd    ibiasc 1g
xbiasc ibiasc ib_cspc ib_cmpc ib_tacc ib_ctlc vref_inc vref_tacc vtac_lowc vq_repc vb_lpfc vsw_fbc vb_fbc 0 vdd 0 bias
xcspc  inc inc outc 0 satc clampc 0 vref_inc vsw_fbc vb_fbc ib_cspc vdd 0 0 csp
xcmpc  outc   vq_repc satc ib_cmpc vdd 0 0 comparator
rtacic ib_tacc vdd   1
rctlic ib_ctlc vdd   1
coutc  outc   0      2p
cdetc  detc   0      4p
rdetc  detc   inc    50
xctstc inc    testc  cap_cmim w=25.8u l=25.8u
rtestc testc  0      50
idetc  0      detc   pulse(0 {0.3p/10n} 2u 1n 1n 9n 4u)

* ----------------------------------------------------------------------------
* Core D, sinks held off
* ----------------------------------------------------------------------------
ibiasd vdd    ibiasd 10u
rbiasd vdd    ibiasd 1g
xbiasd ibiasd ib_cspd ib_cmpd ib_tacd ib_ctld vref_ind vref_tacd vtac_lowd vq_repd vb_lpfd vsw_fbd vb_fbd 0 vdd 0 bias
xcspd  ind ind outd 0 0 clampd 0 vref_ind vsw_fbd vb_fbd ib_cspd vdd 0 0 csp
rtacid ib_tacd vdd   1
rctlid ib_ctld vdd   1
rcmpid ib_cmpd vdd   1
coutd  outd   0      2p
cdetd  detd   0      4p
rdetd  detd   ind    50
xctstd ind    testd  cap_cmim w=25.8u l=25.8u
rtestd testd  0      50
idetd  0      detd   pwl(0 0 2u 0 2.01u 0.5u)

.include design/csp_core.spice
.include design/csp.spice

* The reset loop through SAT stops Newton iteration from a zero guess, so SAT is
* held at its idle level for the operating point only, as in the channel benches.
.ic v(sata)=0 v(satb)=0 v(satc)=0

* The operating point starts from the guesses of this deck's own operating
* point at tt (make nodeset) and goes straight to gmin stepping. From a zero
* guess it failed at some crossings of the ranges, with or without noopiter.
.include build/nodeset_csp_range.spice
.options noopiter

.tran 20n 20u

.csparam half={vdd/2}

.control
save v(outa) v(sata) v(outb) v(satb) v(outc) v(satc) v(outd) v(ind)
run

* trip charge: 0.1 uA from 2 us, charge integrated up to SAT rising
meas tran t_trip when v(sata)=half rise=1
let trip_pc = 0.1*(t_trip*1e6 - 2)
echo "trip_pc = $&trip_pc"

* one 1.2 pC step against the sum of four 0.3 pC steps, each read 2 us after its event
meas tran b0 find v(outb) at=1.9u
meas tran b1 find v(outb) at=4u
let step_one = b0 - b1
meas tran c0 find v(outc) at=1.9u
meas tran c4 find v(outc) at=16u
meas tran cb find v(outc) at=4u
let step_first = c0 - cb
let step_four = c0 - c4
let linearity_error_pct = 100*abs(step_one - step_four)/abs(step_four)

* A step that reaches the trip before it is read is reset, and its case says
* nothing of the linearity below the trip, so it is printed as a 100 % error.
meas tran sat_b_high max v(satb) from=1u to=4u
meas tran sat_c_high max v(satc) from=1u to=16u
let linearity_tripped = (sat_b_high gt half) + (sat_c_high gt half) gt 0
if linearity_tripped
  let linearity_error_pct = 100
end
echo "linearity_tripped = $&linearity_tripped"
let gain_error_pct = 100*abs(step_one - 4*step_first)/(4*step_first)
echo "step_one_v = $&step_one"
echo "step_four_v = $&step_four"
echo "linearity_error_pct = $&linearity_error_pct"
echo "gain_error_pct = $&gain_error_pct"

* output floor with the sinks held off
meas tran in_idle find v(ind) at=1.9u
let in_limit = in_idle + 0.002
meas tran t_floor when v(ind)=$&in_limit rise=1
meas tran out_floor_v find v(outd) at=$&t_floor
echo "out_floor_v = $&out_floor_v"
.endc
.end
