leakage: power-up with 100 nA of detector leakage, idle level, then a 10 pC event
* ============================================================================
* leakage.sp  Power-up with detector leakage, then 10 pC
* ============================================================================
.include build/channel.spice

* supply ramp from 0 in 10 us, bias current present throughout
vdd    vdd    0      pwl(0 0 10u {vdd})
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
cibias ibias  0      2p

vfast  fast   0      0
xchan  in test csp_out tac_out sat ft_valid pileup ibias vdd 0 fast channel

* detector, TEST held by its driver, loads
cdet   det    0      4p
rdet   det    in     50


vtest  tdrive 0      0
rtest  tdrive test   50
cout   csp_out 0     2p
ctac   tac_out 0     2p

* Leakage into the detector node from the end of the supply ramp, as with a
* detector whose bias comes up with the chip's supply; event at 100 us.
.param ileak=100n
.param t_event=100u
ileak  0      det    pwl(0 0 10u 0 11u {ileak})
idet   0      det    pulse(0 {10p/10n} {t_event} 1n 1n 9n 1)

* every node starts at 0 V with the supply, no operating point
.tran 100n 114u uic

.csparam half={vdd/2}

.control
save v(csp_out) v(xchan.vq_rep) v(sat) v(pileup) v(ft_valid) v(tac_out) v(xchan.tac_rst)
+ v(xchan.rst) v(xchan.pon) v(xchan.acq)
run

* end of the acquisition window
let t_acq_end = 0
meas tran t_acq_end when v(xchan.acq)=half fall=1
let acq_end_us = 1e6*t_acq_end
echo "acq_end_us = $&acq_end_us"

* idle level against the replica just before the event
meas tran idle_out avg v(csp_out) from=98u to=99u
meas tran idle_rep avg v(xchan.vq_rep) from=98u to=99u
let idle_shift_mv = 1e3*abs(idle_out - idle_rep)
echo "idle_shift_mv = $&idle_shift_mv"

* the 10 pC event
meas tran reset_level find v(tac_out) when v(xchan.rst)=half rise=1 td=99u
meas tran t_ft_rise when v(ft_valid)=half rise=1 td=99u
meas tran t_ft_fall when v(ft_valid)=half fall=1 td=99u
let t_from = t_ft_rise + 0.25*(t_ft_fall - t_ft_rise)
let t_to = t_ft_rise + 0.75*(t_ft_fall - t_ft_rise)
meas tran flat_top avg v(tac_out) from=$&t_from to=$&t_to
let tac_10pc_v = flat_top - reset_level
echo "tac_10pc_v = $&tac_10pc_v"
.endc
.end
