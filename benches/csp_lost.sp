csp_lost: charge lost from IN during 2, 10 and 20 pC resets
* ============================================================================
* csp_lost.sp  Charge lost from IN and sink turn-on time
* ============================================================================
* The CSP core with its comparator, SAT driving the sinks directly. Charge
* removed from IN = charge through the detector resistor + C_F*(V1 - V0); the
* part that the input sink did not carry was lost by another path (feedback,
* clamp, leakage). The sink current is taken at the core's SINK_IN port.

vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
xbias  ibias ib_csp ib_cmp ib_tac ib_ctl vref_in vref_tac vtac_low vq_rep vb_lpf vsw_fb vb_fb 0 vdd 0 bias
xcsp  in sink_in csp_out sum sat clamp 0 vref_in vsw_fb vb_fb ib_csp vdd 0 0 csp
xcmp   csp_out vq_rep sat ib_cmp vdd 0 0 comparator
vsum   sum    0      0.6
rtacib ib_tac vdd    1
rctlib ib_ctl vdd    1
cout   csp_out 0     2p

vsink  in     sink_in 0
cdet   det    0      4p
rdet   det    detr   50
vdet   detr   in     0
xctest in     test   cap_cmim w=25.8u l=25.8u
rtest  test   0      50

.param t1=2u t2=6u t3=14u
idet1  0 det pulse(0 {2p/10n}  {t1} 1n 1n 9n 1)
idet2  0 det pulse(0 {10p/10n} {t2} 1n 1n 9n 1)
idet3  0 det pulse(0 {20p/10n} {t3} 1n 1n 9n 1)

.include design/csp_core.spice
.include design/csp.spice
* This deck's operating point goes straight to gmin stepping, with no direct
* Newton iteration from the zero guess; the channel benches instead start
* from the guesses of build/nodeset.spice.
.options noopiter

.tran 5n 27u

.csparam half={vdd/2}

.control
save v(csp_out) v(sat) i(vsink) i(vdet)
run

let sink = i(vsink)
let arriving = i(vdet)
let lost_fc = vector(3)
let start = vector(3)
let start[0] = 2u
let start[1] = 6u
let start[2] = 14u
let k = 0
while k < 3
  let t_before = start[k] - 0.1u
  let t_open = start[k] - 0.2u
  meas tran v0 find v(csp_out) at=$&t_before
  let number = k + 1
  meas tran t_release when v(sat)=half fall=$&number
  let t_after = t_release + 2u
  meas tran v1 find v(csp_out) at=$&t_after
  meas tran removed integ sink from=$&t_open to=$&t_after
  meas tran arrived integ arriving from=$&t_open to=$&t_after
  let lost_fc[k] = 1e15*(arrived + 1e-12*(v1 - v0) - removed)
  let k = k + 1
end
let lost_2pc_fc = abs(lost_fc[0])
let lost_10pc_fc = abs(lost_fc[1])
let lost_20pc_fc = abs(lost_fc[2])
echo "lost_2pc_fc = $&lost_2pc_fc"
echo "lost_10pc_fc = $&lost_10pc_fc"
echo "lost_20pc_fc = $&lost_20pc_fc"

* sink turn-on: SAT rising to 90 % of the settled input sink current
meas tran t_sat when v(sat)=half rise=3
meas tran settled avg sink from=16u to=20u
let ninety = 0.9*settled
* The drain current at the port carries capacitive spikes as IN and the cascode
* gate jump, so the turn-on is the last moment below 90 % within 1 us of SAT.
let t_window = t_sat + 1u
let inside = (time ge t_sat)*(time le t_window)
let below = (sink lt ninety)*inside
let index = vector(length(below))
let last = vecmax(below*index)
let t_on = time[last]
let sink_on_ns = 1e9*(t_on - t_sat)
echo "sink_on_ns = $&sink_on_ns"
.endc
.end
