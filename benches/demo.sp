demo: a 10 pC event through the whole channel, typical corner
* ============================================================================
* demo.sp  Waveforms of one 10 pC event for make demo
* ============================================================================
* Run by python/heiboost/demo.py, which puts the typical models in front.
.param vdd=3.3
.include benches/fixture.spice

idet   0      det    pulse(0 {10p/10n} 2u 1n 1n 9n 1)
.csparam half={vdd/2}
.tran 5n 16u

.control
save v(in) v(csp_out) v(sat) v(xchan.x) v(tac_out) v(ft_valid) v(xchan.rst)
run
meas tran level find v(tac_out) when v(xchan.rst)=half rise=1
meas tran ft_rise when v(ft_valid)=half rise=1
meas tran ft_fall when v(ft_valid)=half fall=1
let from = ft_rise + 0.25*(ft_fall - ft_rise)
let to = ft_rise + 0.75*(ft_fall - ft_rise)
meas tran top avg v(tac_out) from=$&from to=$&to
let amplitude = top - level
echo "tac_amplitude_v = $&amplitude"

* Full precision, because nine digits resolve only 0.1 ps at 16 us and the
* steps near the edges are a few tenths of a picosecond.
set numdgt=15
wrdata build/demo/demo.txt v(in) v(csp_out) v(sat) v(xchan.x) v(tac_out) v(ft_valid)
.endc
.end
