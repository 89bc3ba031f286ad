channel: a 10 pC event through the whole channel
* ============================================================================
* channel.sp  10 pC event, TAC flat top and reset edges
* ============================================================================
.include benches/fixture.spice

* event at 2 us, 10 ns long
.param charge=10p
idet   0      det    pulse(0 {charge/10n} 2u 1n 1n 9n 1)

.tran 20n 16u

.csparam half={vdd/2}

.control
save v(tac_out) v(ft_valid) v(xchan.rst) v(xchan.tac_rst) v(sat) v(csp_out)
run


* reset level where the sinks turn on, flat top in the middle of FT_VALID
meas tran t_sink_on when v(xchan.rst)=half rise=1
meas tran reset_level find v(tac_out) when v(xchan.rst)=half rise=1
meas tran t_ft_rise when v(ft_valid)=half rise=1
meas tran t_ft_fall when v(ft_valid)=half fall=1
let t_from = t_ft_rise + 0.25*(t_ft_fall - t_ft_rise)
let t_to = t_ft_rise + 0.75*(t_ft_fall - t_ft_rise)
meas tran flat_top avg v(tac_out) from=$&t_from to=$&t_to
let tac_10pc_v = flat_top - reset_level
echo "tac_10pc_v = $&tac_10pc_v"

* TAC_RST edges over the whole sequence, expected two
let high = v(xchan.tac_rst) gt half
let points = length(high)
let steps = abs(high[1,points-1] - high[0,points-2])
let tac_rst_edges = mean(steps)*(points - 1)
echo "tac_rst_edges = $&tac_rst_edges"

.endc
.end
