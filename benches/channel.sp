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
save v(tac_out) v(ft_valid) v(xchan.rst) v(xchan.tac_rst) v(sat) v(csp_out) v(xchan.xfer) v(xchan.xctl.recent)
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


* phase durations
meas tran t_xfer_rise when v(xchan.xfer)=half rise=1
meas tran t_xfer_fall when v(xchan.xfer)=half fall=1
meas tran t_window_rise when v(xchan.xctl.recent)=half rise=1
meas tran t_window_fall when v(xchan.xctl.recent)=half fall=1
let xfer_us = 1e6*(t_xfer_fall - t_xfer_rise)
let ft_valid_us = 1e6*(t_ft_fall - t_ft_rise)
let tac_reset_window_us = 1e6*(t_window_fall - t_window_rise)
echo "xfer_us = $&xfer_us"
echo "ft_valid_us = $&ft_valid_us"
echo "tac_reset_window_us = $&tac_reset_window_us"

* TAC reset settling: level 0.5 us into the reset against the level at the end
meas tran t_tac_reset when v(xchan.tac_rst)=half rise=1
let t_settle = t_tac_reset + 0.5u
meas tran early_level find v(tac_out) at=$&t_settle
meas tran late_level avg v(tac_out) from=15u to=16u
let tac_reset_settle_mv = 1e3*abs(early_level - late_level)
echo "tac_reset_settle_mv = $&tac_reset_settle_mv"
.endc
.end
