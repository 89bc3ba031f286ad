residual_recent: a 3 pC event 20 us behind a 0.56 pC event
* ============================================================================
* residual_recent.sp  Recent residual, measured right or flagged
* ============================================================================
* The baseline memory slews at about 10 mV/us, so 20 us after a 0.56 pC event
* it has not caught up. The 3 pC result must then be within 1 % of the clean
* one, or carry PILEUP through its flat top.
.include benches/fixture.spice

.param t0=2u t1=22u t2=40u
iresid 0 det pulse(0 {0.56p/10n} {t0} 1n 1n 9n 1)
imain  0 det pulse(0 {3p/10n}    {t1} 1n 1n 9n 1)
iclean 0 det pulse(0 {3p/10n}    {t2} 1n 1n 9n 1)

.tran 50n 50u
.csparam half={vdd/2}

.control
save v(tac_out) v(ft_valid) v(xchan.rst) v(pileup)
run
let amplitude = vector(2)
let flagged = vector(2)
let k = 1
while k <= 2
  meas tran level find v(tac_out) when v(xchan.rst)=half rise=$&k
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  meas tran ft_fall when v(ft_valid)=half fall=$&k
  let from = ft_rise + 0.25*(ft_fall - ft_rise)
  let to = ft_rise + 0.75*(ft_fall - ft_rise)
  meas tran top avg v(tac_out) from=$&from to=$&to
  meas tran lowest min v(pileup) from=$&ft_rise to=$&ft_fall
  let amplitude[k-1] = top - level
  let flagged[k-1] = lowest gt half
  let k = k + 1
end
let recent_error_pct = 100*abs(amplitude[0] - amplitude[1])/amplitude[1]
let recent_flagged = flagged[0]
let recent_ok = ((recent_error_pct le 1) + recent_flagged) gt 0
echo "recent_error_pct = $&recent_error_pct"
echo "recent_flagged = $&recent_flagged"
echo "recent_ok = $&recent_ok"
.endc
.end
