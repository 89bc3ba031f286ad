residual: 3 pC events behind 0 to 0.56 pC of residual charge
* ============================================================================
* residual.sp  TAC amplitude of 3 pC across residual charges
* ============================================================================
* Each segment leaves a residual q0 on C_F, waits for the baseline memory,
* then fires the 3 pC event, whose reset also clears q0 for the next segment.
* The last segment fires the 3 pC event only 20 us after a 0.56 pC event,
* before the memory has settled, so it must read right or carry PILEUP.
.include benches/fixture.spice

.param main=3p step=0.28p settle=60u segment=80u first=2u
idet1  0 det pulse(0 {1*step/10n} {first + 1*segment} 1n 1n 9n 1)
idet2  0 det pulse(0 {2*step/10n} {first + 2*segment} 1n 1n 9n 1)
imain  0 det pulse(0 {main/10n} {first + settle} 1n 1n 9n {segment})
.param recent={first + 3*segment} lag=20u
iresid 0 det pulse(0 {0.56p/10n} {recent} 1n 1n 9n 1)
irecent 0 det pulse(0 {main/10n} {recent + lag} 1n 1n 9n 1)

.tran 200n {recent + lag + 10u}

.csparam half={vdd/2}
.csparam first_event={first + settle} period={segment}

.control
save v(tac_out) v(ft_valid) v(xchan.rst) v(csp_out) v(pileup)
run

meas tran quiescent avg v(csp_out) from=1u to=1.9u
let residual_fc = vector(3)
let amplitude = vector(3)
let k = 1
while k <= 3
  let t_event = first_event + (k - 1)*period
  let t_before = t_event - 20n
  meas tran out_before find v(csp_out) at=$&t_before
  meas tran level find v(tac_out) when v(xchan.rst)=half rise=$&k
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  meas tran ft_fall when v(ft_valid)=half fall=$&k
  let from = ft_rise + 0.25*(ft_fall - ft_rise)
  let to = ft_rise + 0.75*(ft_fall - ft_rise)
  meas tran top avg v(tac_out) from=$&from to=$&to
  let amplitude[k-1] = top - level
  let residual_fc[k-1] = 1e15*1e-12*(quiescent - out_before)
  let k = k + 1
end

* q0 as found on OUT just before each event, C_F = 1 pF
let q0_max_fc = vecmax(residual_fc)
let change_pct = 100*(vecmax(amplitude) - vecmin(amplitude))/mean(amplitude)
echo "q0_max_fc = $&q0_max_fc"
echo "change_pct = $&change_pct"

* recent residual against the clean event of the first segment
meas tran level find v(tac_out) when v(xchan.rst)=half rise=4
meas tran ft_rise when v(ft_valid)=half rise=4
meas tran ft_fall when v(ft_valid)=half fall=4
let from = ft_rise + 0.25*(ft_fall - ft_rise)
let to = ft_rise + 0.75*(ft_fall - ft_rise)
meas tran top avg v(tac_out) from=$&from to=$&to
meas tran lowest min v(pileup) from=$&ft_rise to=$&ft_fall
let recent_error_pct = 100*abs(top - level - amplitude[0])/amplitude[0]
let recent_flagged = lowest gt half
let recent_ok = ((recent_error_pct le 1) + recent_flagged) gt 0
echo "recent_error_pct = $&recent_error_pct"
echo "recent_flagged = $&recent_flagged"
echo "recent_ok = $&recent_ok"
.endc
.end
