selftest: the sequencer tests the channel through its level shifters and TEST driver
* ============================================================================
* selftest.sp  Self-test of the channel by the sequencer
* ============================================================================
* The sequencers run in Icarus through d_cosim (build/seq_pair.vvp, made by
* make cosim). Sequencer A drives TEST_DRV and has a window around the
* expected count. Sequencer B sees the same START and SAT with a window above
* it and must fail. The run ends 10 us after DONE, in the first microseconds
* of the slow TEST return; benches/test_return.sp follows that return for 2 ms.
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

* SAT down to the sequencer, TEST_DRV up to the TEST driver
xsd    sat       sat_d  vddd 0      shift_down
xsu    test_drv  drv    vddd vdd 0  shift_up
xtd    drv       test   iref vdd 0  test_driver
* sequencer output cell, about 1 kohm
rdrv   test_drv_o test_drv 1k

* ----------------------------------------------------------------------------
* Sequencer inputs
* ----------------------------------------------------------------------------
* CLK runs at 20 MHz, RSTN is released at 0.5 us and START rises at 2 us. The
* clock is a digital oscillator, because an analog clock through a bridge can
* hand Icarus an X on its edges.
vcntl  cntl    0     1
aclk   cntl    clk   clock
.model clock d_osc(cntl_array=[0 1] freq_array=[20meg 20meg] duty_cycle=0.5 init_phase=180
+                  rise_delay=100p fall_delay=100p)
vrstn  rstn_a  0     pwl(0 0 0.5u 0 0.5001u {vddd})
vstart start_a 0     pwl(0 0 2u 0 2.0001u {vddd} 2.5u {vddd} 2.5001u 0)
vone   one_a   0     {vddd}
vzero  zero_a  0     0
abridge [rstn_a start_a sat_d one_a zero_a] [rstn start sat_dig one zero] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)

* both sequencers in one co-simulation: window A 20 to 45 from the pins, most
* significant bit first, window B 60 to 120 fixed in tb/seq_pair.sv
aseq  [clk rstn start sat_dig
+      zero zero zero zero zero one zero one zero zero
+      zero zero zero zero one zero one one zero one]
+     [pass_a done_a test_drv_dig pass_b done_b test_drv_b] sequencers
* Icarus cannot step back in time: irreversible keeps ngspice from rejecting
* an analog step behind it, and the 5 ns output delay of the sequencer's cells
* leaves room for the steps around DONE.
.model sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_pair.vvp"]
+ irreversible=1 delay=5n

abridge2 [test_drv_dig pass_a done_a pass_b done_b] [test_drv_o pass_a_v done_a_v pass_b_v done_b_v] bridge_out
* With edges of 1 ns or less out of the bridge, ngspice stops with "timestep
* too small" on TEST as the step starts, so the sequencer's outputs get 5 ns.
.model bridge_out dac_bridge(out_low=0 out_high={vddd} t_rise=5n t_fall=5n)
rpa    pass_a_v 0    1meg
rda    done_a_v 0    1meg
rpb    pass_b_v 0    1meg
rdb    done_b_v 0    1meg

* idle state of the channel's control lines for the operating point, as in the fixture
.ic v(sat)=0 v(xchan.rst)=0 v(xchan.hold)=0 v(xchan.xfer)=0 v(xchan.tac_rst)=3.3
+ v(ft_valid)=0 v(pileup)=0 v(xchan.pon)=0

* steps of 5 ns at most while the sequencer runs
.tran 5n 14u

.csparam half={vdd/2} logic_half={vddd/2} supply={vdd}
.control
save v(sat) v(test) v(csp_out) v(pass_a_v) v(done_a_v) v(pass_b_v) v(done_b_v) v(test_drv)
run

* SAT width in clock cycles, and both verdicts 1 us after DONE. The measures
* take names of their own, because pass_a and the like are digital nodes.
meas tran sat_rise when v(sat)=half rise=1
meas tran sat_fall when v(sat)=half fall=1
let sat_width_cycles = (sat_fall - sat_rise)/50n
meas tran done_time when v(done_a_v)=logic_half rise=1
let verdict_time = done_time + 1u
meas tran pass_a_level find v(pass_a_v) at=$&verdict_time
meas tran done_b_level find v(done_b_v) at=$&verdict_time
meas tran pass_b_level find v(pass_b_v) at=$&verdict_time
let in_window_pass = pass_a_level gt logic_half
let out_of_window_fail = (done_b_level gt logic_half) and (pass_b_level lt logic_half)
echo "sat_width_cycles = $&sat_width_cycles"
echo "in_window_pass = $&in_window_pass"
echo "out_of_window_fail = $&out_of_window_fail"

* TEST step, and SAT low once the test's own reset has ended
meas tran test_top max v(test) from=2u to=5u
let test_step_pct = 100*test_top/supply
echo "test_step_pct = $&test_step_pct"
let quiet_from = sat_fall + 0.5u
meas tran sat_after max v(sat) from=$&quiet_from to=14u
let sat_once = sat_after lt half
echo "sat_once = $&sat_once"
.endc
.end
