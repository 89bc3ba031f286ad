linearity: TAC amplitude over 2 to 20 pC, in both modes
* ============================================================================
* linearity.sp  Events of 2 to 20 pC, INL from a least-squares line
* ============================================================================
.include benches/fixture.spice

* Five charges in equal steps; the fine sweep of the whole range is the
* channel model's. Each event starts once the one before has left its flat top.
.param first=2p step=4.5p rate=2.2u gap=6.5u
.param q1={first} q2={first + step} q3={first + 2*step} q4={first + 3*step} q5={first + 4*step}
.param t1=2u
.param t2={t1 + q1/rate + gap}
.param t3={t2 + q2/rate + gap}
.param t4={t3 + q3/rate + gap}
.param t5={t4 + q4/rate + gap}
idet1  0 det pulse(0 {q1/10n} {t1} 1n 1n 9n 1)
idet2  0 det pulse(0 {q2/10n} {t2} 1n 1n 9n 1)
idet3  0 det pulse(0 {q3/10n} {t3} 1n 1n 9n 1)
idet4  0 det pulse(0 {q4/10n} {t4} 1n 1n 9n 1)
idet5  0 det pulse(0 {q5/10n} {t5} 1n 1n 9n 1)

* FAST, switched while idle after the fifth flat top, then both ends of the
* range and 10 pC
.param rate_fast=4.4u
.param fq1=2p fq2=10p fq3=20p
.param fast_at={t5 + q5/rate + gap - 1u}
.param tf1={t5 + q5/rate + gap}
.param tf2={tf1 + fq1/rate_fast + gap}
.param tf3={tf2 + fq2/rate_fast + gap}
.param tstop={tf3 + fq3/rate_fast + gap}
vfast  fast_drive 0 pwl(0 0 {fast_at} 0 {fast_at + 20n} {vdd})
idetf1 0 det pulse(0 {fq1/10n} {tf1} 1n 1n 9n 1)
idetf2 0 det pulse(0 {fq2/10n} {tf2} 1n 1n 9n 1)
idetf3 0 det pulse(0 {fq3/10n} {tf3} 1n 1n 9n 1)

.tran 50n {tstop}

.csparam half={vdd/2}
.csparam charge_first={first} charge_step={step}
.csparam fast_q1={fq1} fast_q2={fq2} fast_q3={fq3}

.control
save v(tac_out) v(ft_valid) v(xchan.rst)
run

let charge = vector(8)
let amplitude = vector(8)
let charge[5] = fast_q1
let charge[6] = fast_q2
let charge[7] = fast_q3
let k = 1
while k <= 8
  meas tran level find v(tac_out) when v(xchan.rst)=half rise=$&k
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  meas tran ft_fall when v(ft_valid)=half fall=$&k
  let from = ft_rise + 0.25*(ft_fall - ft_rise)
  let to = ft_rise + 0.75*(ft_fall - ft_rise)
  meas tran top avg v(tac_out) from=$&from to=$&to
  let amplitude[k-1] = top - level
  if k <= 5
    let charge[k-1] = charge_first + (k - 1)*charge_step
  end
  let k = k + 1
end

* least-squares line, INL in percent of the 20 pC full scale
let charge_default = charge[0,4]
let amplitude_default = amplitude[0,4]
let charge_mean = mean(charge_default)
let amplitude_mean = mean(amplitude_default)
let slope = mean((charge_default - charge_mean)*(amplitude_default - amplitude_mean))/mean((charge_default - charge_mean)^2)
let deviation = amplitude_default - amplitude_mean - slope*(charge_default - charge_mean)
let inl_pct = 100*vecmax(abs(deviation))/(slope*20e-12)
let gain_v_per_pc = slope*1e-12
let amplitude_20pc_v = amplitude[4]
echo "inl_pct = $&inl_pct"
echo "gain_v_per_pc = $&gain_v_per_pc"
echo "amplitude_20pc_v = $&amplitude_20pc_v"

* FAST
let charge_fast = charge[5,7]
let amplitude_fast = amplitude[5,7]
let charge_mean = mean(charge_fast)
let amplitude_mean = mean(amplitude_fast)
let slope = mean((charge_fast - charge_mean)*(amplitude_fast - amplitude_mean))/mean((charge_fast - charge_mean)^2)
let deviation = amplitude_fast - amplitude_mean - slope*(charge_fast - charge_mean)
let inl_fast_pct = 100*vecmax(abs(deviation))/(slope*20e-12)
let tac_10pc_fast_v = amplitude[6]
echo "inl_fast_pct = $&inl_fast_pct"
echo "tac_10pc_fast_v = $&tac_10pc_fast_v"
.endc
.end
