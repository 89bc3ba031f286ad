deadtime: recovery from a 20 pC event on a clean baseline, then in FAST
* ============================================================================
* deadtime.sp  20 pC events, dead time and reset landing in both modes
* ============================================================================
.include benches/fixture.spice

* The second event runs in FAST, which is switched once the first event's flat
* top has ended and the channel is idle again.
.param charge=20p start=2u fast_at=16u fast_start=17u
idet   0      det    pulse(0 {charge/10n} {start} 1n 1n 9n 1)
idetf  0      det    pulse(0 {charge/10n} {fast_start} 1n 1n 9n 1)
vfast  fast_drive 0  pwl(0 0 {fast_at} 0 {fast_at + 20n} {vdd})

.tran 50n 23.5u

.csparam half={vdd/2}
.csparam fast_at={fast_at} fast_start={fast_start}

.control
save v(csp_out) v(xchan.rst)
run

* default mode
meas tran baseline avg v(csp_out) from=1u to=1.9u

* A reset that never ends counts as the whole window. The sentinel is set first
* because a failed measure leaves the vector as it was.
let t_reset_end = 0
meas tran t_reset_end when v(xchan.rst)=half fall=1
let reset_ended = (t_reset_end gt 2u) * (t_reset_end lt fast_at)
if reset_ended eq 0
  let t_reset_end = 24u
end

* last moment that CSP_OUT lies more than 50 mV from its baseline
let outside = (abs(v(csp_out) - baseline) gt 0.05) * (time lt fast_at)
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

* FAST
* The first reset leaves OUT a few mV from its idle level, which the feedback
* resistor clears only over milliseconds, so the FAST event is measured against
* the clean baseline as well.
let t_fast_end = 0
if reset_ended
  meas tran t_fast_end when v(xchan.rst)=half fall=2
end
let fast_ended = t_fast_end gt fast_start
if fast_ended eq 0
  let t_fast_end = fast_start + 22u
end

let outside_fast = (abs(v(csp_out) - baseline) gt 0.05) * (time gt fast_start)
let last_fast = vecmax(outside_fast*index)
let t_end_fast = time[last_fast]
if t_fast_end > t_end_fast
  let t_end_fast = t_fast_end
end
let dead_fast_us = 1e6*(t_end_fast - fast_start)
echo "dead_fast_us = $&dead_fast_us"

let t_landing_fast = t_fast_end + 1u
if t_landing_fast lt 23.5u
  meas tran out_landing_fast find v(csp_out) at=t_landing_fast
  let landing_fast_mv = 1000*(out_landing_fast - baseline)
  echo "landing_fast_mv = $&landing_fast_mv"
end
.endc
.end
