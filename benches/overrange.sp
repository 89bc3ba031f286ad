overrange: 40 pC, a 20 pC pile-up, then a clean event
* ============================================================================
* overrange.sp  Input clamp, PILEUP and return to idle
* ============================================================================
.include benches/fixture.spice

.param t1=2u t2=30u t3=31u t4=60u
idet1  0 det pulse(0 {40p/10n} {t1} 1n 1n 9n 1)
idet2  0 det pulse(0 {20p/10n} {t2} 1n 1n 9n 1)
idet3  0 det pulse(0 {20p/10n} {t3} 1n 1n 9n 1)
idet4  0 det pulse(0 {5p/10n}  {t4} 1n 1n 9n 1)

.tran 50n 70u
.csparam half={vdd/2}

.control
save v(in) v(sat) v(pileup) v(ft_valid) v(xchan.tac_rst)
run
meas tran in_max_v max v(in)

* PILEUP through each flat top: the 40 pC event, the pile-up, the clean event
let pileup_low = vector(3)
let k = 1
while k <= 3
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  meas tran ft_fall when v(ft_valid)=half fall=$&k
  meas tran lowest min v(pileup) from=$&ft_rise to=$&ft_fall
  meas tran highest max v(pileup) from=$&ft_rise to=$&ft_fall
  let pileup_low[k-1] = lowest
  let k = k + 1
end
let flagged_40pc = pileup_low[0] gt half
let flagged_pileup = pileup_low[1] gt half
meas tran clean_high max v(pileup) from=59u to=70u
let clean_unflagged = clean_high lt half
echo "flagged_40pc = $&flagged_40pc"
echo "flagged_pileup = $&flagged_pileup"
echo "clean_unflagged = $&clean_unflagged"

* idle at the end: TAC in reset, no SAT, no flat top
meas tran end_tac_rst find v(xchan.tac_rst) at=69.9u
meas tran end_sat find v(sat) at=69.9u
meas tran end_valid find v(ft_valid) at=69.9u
let idle_end = (end_tac_rst gt half)*(end_sat lt half)*(end_valid lt half)
echo "idle_end = $&idle_end"
.endc
.end
