deadtime: recovery from a 20 pC event on a clean baseline
* ============================================================================
* deadtime.sp  20 pC event, dead time to within 50 mV of baseline
* ============================================================================
.include benches/fixture.spice

.param charge=20p start=2u
idet   0      det    pulse(0 {charge/10n} {start} 1n 1n 9n 1)

.tran 50n 18u

.csparam half={vdd/2}

.control
save v(csp_out) v(xchan.rst)
run

meas tran baseline avg v(csp_out) from=1u to=1.9u
meas tran t_reset_end when v(xchan.rst)=half fall=1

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
.endc
.end
