test_return: a test step and the first 2 ms of its slow return through the TEST driver
* ============================================================================
* test_return.sp  Test step and the start of the slow TEST return
* ============================================================================
* TEST_DRV comes from a source with the sequencer's timing (high for 1.55 us,
* the SAT width and the latency of a self-test at tt), through the TEST
* level shifter and the TEST driver into the channel. The run follows the
* return for 2 ms of its 12 to 16 ms: SAT must stay low and CSP_OUT near
* its idle level while the ramp draws its charge out of IN.
.include build/channel.spice
.include build/nodeset.spice

* supplies and bias
vdd    vdd    0      {vdd}
vddd   vddd   0      {vddd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
iref   vdd    iref   1u
rref   vdd    iref   1g

* channel, detector idle, loads
vfast  fast   0      0
xchan  in test csp_out tac_out sat ft_valid pileup ibias vdd 0 fast channel
cdet   det    0      4p
rdet   det    in     50
cout   csp_out 0     2p
ctac   tac_out 0     2p

* TEST_DRV through its level shifter and the TEST driver, sequencer output cell about 1 kohm
vdrv   test_drv_o 0  pwl(0 0 2u 0 2.005u {vddd} 3.55u {vddd} 3.555u 0)
rdrv   test_drv_o test_drv 1k
xsu    test_drv  drv    vddd vdd 0  shift_up
xtd    drv       test   iref vdd 0  test_driver

* idle state of the channel's control lines for the operating point, as in the fixture
.ic v(sat)=0 v(xchan.rst)=0 v(xchan.hold)=0 v(xchan.xfer)=0 v(xchan.tac_rst)=3.3
+ v(ft_valid)=0 v(pileup)=0 v(xchan.pon)=0

* steps of up to 1 us once the event is over
.tran 1u 2m

.csparam half={vdd/2} supply={vdd}
.control
save v(sat) v(test) v(csp_out) v(tac_out)
run

* the test event itself
meas tran test_top max v(test) from=2u to=4u
let test_step_pct = 100*test_top/supply
echo "test_step_pct = $&test_step_pct"
meas tran sat_fall when v(sat)=half fall=1

* return: slope of TEST, SAT and CSP_OUT from 20 us after the step ends
meas tran idle_out find v(csp_out) at=1.9u
meas tran test_early find v(test) at=20u
meas tran test_late find v(test) at=2m
let return_slope_v_per_ms = (test_early - test_late)/((2m - 20u)*1e3)
echo "return_slope_v_per_ms = $&return_slope_v_per_ms"
meas tran return_sat_max max v(sat) from=20u to=2m
meas tran return_out_max max v(csp_out) from=20u to=2m
meas tran return_out_min min v(csp_out) from=20u to=2m
let return_no_trip = return_sat_max lt half
let above = abs(return_out_max - idle_out)
let below = abs(return_out_min - idle_out)
let return_out_shift_mv = 1e3*(above + below + abs(above - below))/2
echo "return_no_trip = $&return_no_trip"
echo "return_out_shift_mv = $&return_out_shift_mv"
.endc
.end
