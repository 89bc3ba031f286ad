csp_loop: CSP feedback loop gain with the detector
* ============================================================================
* csp_loop.sp  CSP loop gain, injected at the reference gate
* ============================================================================
* The test voltage is in series with the amplifier's reference input. For a
* single loop V(IN) = T/(1+T) * V(plus), so T = H/(1-H) with H = V(IN)/V(plus).

.param charge=0
vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
xbias  ibias ib_csp ib_cmp ib_tac ib_ctl vref_bias vref_tac vtac_low vq_rep vb_lpf vsw_fb vb_fb 0 vdd 0 bias
xcsp  in in csp_out sum rst clamp 0 vplus vsw_fb vb_fb ib_csp vdd 0 0 csp
vtest  vplus  vref_bias dc 0 ac 1

* the loads of the channel on CSP_OUT
xcmp   csp_out vq_rep sat ib_cmp vdd 0 0 comparator
xbl    csp_out sum x hold xfer drift vb_lpf vdd 0 baseline
vsum   sum    0      0.6
vrst   rst    0      0
vhold  hold   0      0
vxfer  xfer   0      0
cout   csp_out 0     2p
rtacib ib_tac vdd    1
rctlib ib_ctl vdd    1

* detector and test capacitor
cdet   det    0      4p
rdet   det    in     50
xctest in     test   cap_cmim w=25.8u l=25.8u
rtest  test   0      50

.include design/csp_core.spice
.include design/csp.spice

* This deck's operating point goes straight to gmin stepping, with no direct
* Newton iteration from the zero guess; the channel benches instead start
* from the guesses of build/nodeset.spice.
.options noopiter

.ac dec 40 1k 1g

.control
run
let h = v(in)/v(vplus)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg at=f_cross
meas ac dc_gain_db find loop_db at=1e3
let phase_margin_deg = 180 + phase_cross
let crossover_mhz = f_cross/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
