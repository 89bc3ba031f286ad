deadtime: recovery from a 20 pC event on a clean baseline
* ============================================================================
* deadtime.sp  20 pC event, dead time and reset landing
* ============================================================================
.include benches/fixture.spice

.param charge=20p start=2u
idet   0      det    pulse(0 {charge/10n} {start} 1n 1n 9n 1)

.tran 50n 15u

.csparam half={vdd/2}

.control
save v(csp_out) v(xchan.rst)
run

meas tran baseline avg v(csp_out) from=1u to=1.9u

* A reset that never ends counts as the whole window. The sentinel is set first
* because a failed measure leaves the vector as it was.
let t_reset_end = 0
meas tran t_reset_end when v(xchan.rst)=half fall=1
let reset_ended = t_reset_end gt 2u
if reset_ended eq 0
  let t_reset_end = 24u
end

* last moment that CSP_OUT lies more than 50 mV from its baseline
let outside = abs(v(csp_out) - baseline) gt 0.05
let index = vector(length(outside))
let last = vecmax(outside*index)
let t_last = time[last]
let t_end = t_last
if t_reset_end > t_last
  let t_end = t_reset_end
end
let dead_us = 1e6*(t_end - 2u)
echo "dead_us = $&dead_us"

* landing, 1 us after RST falls
if t_reset_end lt 23u
  let t_landing = t_reset_end + 1u
  meas tran out_landing find v(csp_out) at=t_landing
  let landing_mv = 1000*(out_landing - baseline)
  echo "landing_mv = $&landing_mv"
end
.endc
.end
