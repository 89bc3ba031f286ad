residual: 3 pC events behind 0 to 0.56 pC of residual charge
* ============================================================================
* residual.sp  TAC amplitude of 3 pC across five residual charges
* ============================================================================
* Each segment leaves a residual q0 on C_F, waits for the baseline memory,
* then fires the 3 pC event, whose reset also clears q0 for the next segment.
.include benches/fixture.spice

.param main=3p step=0.14p settle=90u segment=110u first=2u
idet0  0 det pulse(0 {0*step/10n} {first + 0*segment} 1n 1n 9n 1)
idet1  0 det pulse(0 {1*step/10n} {first + 1*segment} 1n 1n 9n 1)
idet2  0 det pulse(0 {2*step/10n} {first + 2*segment} 1n 1n 9n 1)
idet3  0 det pulse(0 {3*step/10n} {first + 3*segment} 1n 1n 9n 1)
idet4  0 det pulse(0 {4*step/10n} {first + 4*segment} 1n 1n 9n 1)
imain  0 det pulse(0 {main/10n} {first + settle} 1n 1n 9n {segment})

.tran 100n {first + 4*segment + settle + 10u}

.csparam half={vdd/2}

.control
save v(tac_out) v(ft_valid) v(xchan.rst) v(csp_out)
run

meas tran quiescent avg v(csp_out) from=1u to=1.9u
let residual_fc = vector(5)
let amplitude = vector(5)
let k = 1
while k <= 5
  let t_event = 2u + 90u + (k - 1)*110u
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
.endc
.end
