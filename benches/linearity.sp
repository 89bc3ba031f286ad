linearity: TAC amplitude over 2 to 20 pC
* ============================================================================
* linearity.sp  Ten events of 2 to 20 pC, INL from a least-squares line
* ============================================================================
.include benches/fixture.spice

* each event starts once the one before has left its flat top
.param unit=2p rate=2.2u gap=6u
.param t1=2u
.param t2={t1 + 1*unit/rate + gap}
.param t3={t2 + 2*unit/rate + gap}
.param t4={t3 + 3*unit/rate + gap}
.param t5={t4 + 4*unit/rate + gap}
.param t6={t5 + 5*unit/rate + gap}
.param t7={t6 + 6*unit/rate + gap}
.param t8={t7 + 7*unit/rate + gap}
.param t9={t8 + 8*unit/rate + gap}
.param t10={t9 + 9*unit/rate + gap}
.param tstop={t10 + 10*unit/rate + gap}
idet1  0 det pulse(0 {1*unit/10n}  {t1}  1n 1n 9n 1)
idet2  0 det pulse(0 {2*unit/10n}  {t2}  1n 1n 9n 1)
idet3  0 det pulse(0 {3*unit/10n}  {t3}  1n 1n 9n 1)
idet4  0 det pulse(0 {4*unit/10n}  {t4}  1n 1n 9n 1)
idet5  0 det pulse(0 {5*unit/10n}  {t5}  1n 1n 9n 1)
idet6  0 det pulse(0 {6*unit/10n}  {t6}  1n 1n 9n 1)
idet7  0 det pulse(0 {7*unit/10n}  {t7}  1n 1n 9n 1)
idet8  0 det pulse(0 {8*unit/10n}  {t8}  1n 1n 9n 1)
idet9  0 det pulse(0 {9*unit/10n}  {t9}  1n 1n 9n 1)
idet10 0 det pulse(0 {10*unit/10n} {t10} 1n 1n 9n 1)

.tran 50n {tstop}

.csparam half={vdd/2}

.control
save v(tac_out) v(ft_valid) v(xchan.rst)
run

let charge = vector(10)
let amplitude = vector(10)
let k = 1
while k <= 10
  meas tran level find v(tac_out) when v(xchan.rst)=half rise=$&k
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  meas tran ft_fall when v(ft_valid)=half fall=$&k
  let from = ft_rise + 0.25*(ft_fall - ft_rise)
  let to = ft_rise + 0.75*(ft_fall - ft_rise)
  meas tran top avg v(tac_out) from=$&from to=$&to
  let amplitude[k-1] = top - level
  let charge[k-1] = 2e-12*k
  let k = k + 1
end

* least-squares line, INL in percent of the 20 pC full scale
let charge_mean = mean(charge)
let amplitude_mean = mean(amplitude)
let slope = mean((charge - charge_mean)*(amplitude - amplitude_mean))/mean((charge - charge_mean)^2)
let deviation = amplitude - amplitude_mean - slope*(charge - charge_mean)
let inl_pct = 100*vecmax(abs(deviation))/(slope*20e-12)
let gain_v_per_pc = slope*1e-12
let amplitude_20pc_v = amplitude[9]
echo "inl_pct = $&inl_pct"
echo "gain_v_per_pc = $&gain_v_per_pc"
echo "amplitude_20pc_v = $&amplitude_20pc_v"
.endc
.end
