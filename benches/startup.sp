startup: power-up from 0 V, idle, then a 10 pC event
* ============================================================================
* startup.sp  Power-up without initial conditions, then 10 pC
* ============================================================================
.include build/channel.spice

* supply ramp from 0 in 10 us, bias current present throughout
vdd    vdd    0      pwl(0 0 10u {vdd})
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g

vfast  fast   0      0
xchan  in test csp_out tac_out sat ft_valid pileup ibias vdd 0 fast channel

* detector, TEST held at VSS by a source in place of the TEST driver, loads;
* no VDDD and no level shifter, so this bench does not cover the supply order
* of the datasheet's operating conditions
cdet   det    0      4p
rdet   det    in     50
vtest  tdrive 0      0
rtest  tdrive test   50
cout   csp_out 0     2p
ctac   tac_out 0     2p

.param t_event=100u
idet   0      det    pulse(0 {10p/10n} {t_event} 1n 1n 9n 1)

* every node starts at 0 V with the supply, no operating point
.tran 100n 114u uic

.csparam half={vdd/2}

.control
save v(csp_out) v(sat) v(pileup) v(ft_valid) v(tac_out) v(xchan.tac_rst) v(xchan.rst) v(xchan.pon)
run

* power-on one-shot
meas tran t_pon_end when v(xchan.pon)=half fall=1
let por_us = 1e6*t_pon_end
echo "por_us = $&por_us"

* idle before the event
meas tran idle_sat max v(sat) from=80u to=99u
meas tran idle_pileup max v(pileup) from=80u to=99u
meas tran idle_tac_rst min v(xchan.tac_rst) from=80u to=99u
meas tran idle_out_max max v(csp_out) from=80u to=99u
meas tran idle_out_min min v(csp_out) from=80u to=99u
let idle_drift_mv = 1e3*(idle_out_max - idle_out_min)
let idle_ok = (idle_sat lt half)*(idle_pileup lt half)*(idle_tac_rst gt half)*(idle_drift_mv lt 5)
echo "idle_drift_mv = $&idle_drift_mv"
echo "idle_ok = $&idle_ok"

* the 10 pC event
meas tran reset_level find v(tac_out) when v(xchan.rst)=half rise=1 td=99u
meas tran t_ft_rise when v(ft_valid)=half rise=1 td=99u
meas tran t_ft_fall when v(ft_valid)=half fall=1 td=99u
let t_from = t_ft_rise + 0.25*(t_ft_fall - t_ft_rise)
let t_to = t_ft_rise + 0.75*(t_ft_fall - t_ft_rise)
meas tran flat_top avg v(tac_out) from=$&t_from to=$&t_to
let tac_10pc_v = flat_top - reset_level
echo "tac_10pc_v = $&tac_10pc_v"

* waveforms for the power-on plot of the datasheet (make curves)
set wr_singlescale
wrdata startup_wave.txt v(csp_out) v(sat) v(xchan.pon) v(xchan.tac_rst) v(tac_out)
.endc
.end
