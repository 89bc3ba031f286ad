gain: TAC charge gain from two events
* ============================================================================
* gain.sp  Charge gain from a 2 pC and a 10 pC event
* ============================================================================
.include benches/fixture.spice

.param small=2p large=10p t1=1u t2=8u
idet1  0 det pulse(0 {small/10n} {t1} 1n 1n 9n 1)
idet2  0 det pulse(0 {large/10n} {t2} 1n 1n 9n 1)

.tran 50n 15.2u

.csparam half={vdd/2}
.csparam span_pc={(large - small)*1e12}

* Each flat top is read from 0.6 to 1.6 us into FT_VALID, so the run can end
* before the second TAC reset, the costliest stretch of a sequence.
.control
save v(tac_out) v(ft_valid) v(xchan.rst)
run

let amplitude = vector(2)
let k = 1
while k <= 2
  meas tran level find v(tac_out) when v(xchan.rst)=half rise=$&k
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  let from = ft_rise + 0.6u
  let to = ft_rise + 1.6u
  meas tran top avg v(tac_out) from=$&from to=$&to
  let amplitude[k-1] = top - level
  let k = k + 1
end
let gain_v_per_pc = (amplitude[1] - amplitude[0])/span_pc
echo "gain_v_per_pc = $&gain_v_per_pc"
.endc
.end
