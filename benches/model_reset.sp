model_reset: reset, transfer and flat top from a driven CSP output
* ============================================================================
* model_reset.sp  Reset path from a driven CSP output
* ============================================================================
* A block bench of the channel model. CSP_OUT is driven by the bench as a CSP
* in a reset would drive it: a fall to the floor, a floor of chosen length,
* and a rise at the reset slope I_RESET/C_F until the release threshold turns
* the sinks off. The comparator, control logic, sinks, baseline memory and
* TAC are the channel's. The input sink's drain sits on a source at the idle
* level of IN, so its charge is read for each reset.
*
* The first event starts from OUT 0.3 V below V_Q, where the operating point
* has settled the baseline memory, as a residual charge of 0.3 pC would leave
* it. Its reset ends at V_Q, so the memory transfers V1 - V0 = 0.3 V.
*
*   event  floor    rise slope   OUT before the event
*   1      1.5 us   2.0 V/us     V_Q - 0.3 V
*   2      0.5 us   2.0 V/us     V_Q
*   3      3.5 us   1.5 V/us     V_Q

vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
xbias  ibias ib_csp ib_cmp ib_tac ib_ctl vref_in vref_tac vtac_low vq_rep vb_lpf vsw_fb vb_fb 0 vdd 0 bias

* channel blocks
xcsp   in    sink   amp_out sum rst clamp 0 vref_in vsw_fb vb_fb ib_csp vdd 0 0 csp
xcmp   out   vq_rep sat ib_cmp vdd 0 0 comparator
xbl    out   sum    x hold xfer drift vb_lpf vdd 0 baseline
xctl   sat   clamp  drift rst hold xfer tac_rst ft_valid pileup 0 ib_ctl vdd 0 0 ctrl
xtac   sum   tac_out tac_rst vref_tac vtac_low ib_tac vdd 0 tac
cout   out   0      2p
ctac   tac_out 0    2p
camp   amp_out 0    2p

* IN and the input sink's drain at the idle level of IN
ein    in    0      vref_in 0 1
esink  sinkx 0      vref_in 0 1
vsink  sink  sinkx  0

* driven CSP output, relative to the V_Q replica
.param t1=2u floor1=1.5u slope1=2e6 before1=-0.3
.param t2=10u floor2=0.5u slope2=2e6
.param t3=18u floor3=3.5u slope3=1.5e6
.param drop=1.6 fall=50n
eq     outq  0      vq_rep 0 1
vout   outs  outq   pwl(0 {before1}
+ {t1} {before1} {t1+fall} {-drop} {t1+fall+floor1} {-drop} {t1+fall+floor1+drop/slope1} 0
+ {t2} 0 {t2+fall} {-drop} {t2+fall+floor2} {-drop} {t2+fall+floor2+drop/slope2} 0
+ {t3} 0 {t3+fall} {-drop} {t3+fall+floor3} {-drop} {t3+fall+floor3+drop/slope3} 0)
rout   outs  out    1k

.include design/csp.spice
.options noopiter

* idle state of the control lines for the operating point, as in the channel.
* With OUT 0.3 V below V_Q the comparator's latch sits inside its hysteresis,
* so its idle state is given as well.
.ic v(sat)=0 v(rst)=0 v(hold)=0 v(xfer)=0 v(tac_rst)=3.3 v(ft_valid)=0 v(pileup)=0
+ v(xcmp.q)=0 v(xcmp.qb)=3.3

.tran 20n 28u

.csparam half={vdd/2}
.control
save v(out) v(vq_rep) v(rst) v(sat) v(ft_valid) v(tac_out) i(vsink)
run

let k = 1
while k <= 3
  meas tran rst_rise when v(rst)=half rise=$&k
  meas tran rst_fall when v(rst)=half fall=$&k
  let reset_us = 1e6*(rst_fall - rst_rise)
  let from = rst_rise - 0.2u
  let to = rst_fall + 0.3u
  meas tran charge integ i(vsink) from=$&from to=$&to
  let charge_pc = -1e12*charge
  let off_from = rst_fall - 0.1u
  meas tran off_time when i(vsink)=-1u rise=1 from=$&off_from
  meas tran out_off find v(out) at=$&off_time
  meas tran vq_off find v(vq_rep) at=$&off_time
  let release_v = out_off - vq_off
  let tail_to = off_time + 0.5u
  meas tran tail integ i(vsink) from=$&off_time to=$&tail_to
  let tail_pc = -1e12*tail
  meas tran level find v(tac_out) when v(rst)=half rise=$&k
  meas tran ft_rise when v(ft_valid)=half rise=$&k
  meas tran ft_fall when v(ft_valid)=half fall=$&k
  let top_from = ft_rise + 0.25*(ft_fall - ft_rise)
  let top_to = ft_rise + 0.75*(ft_fall - ft_rise)
  meas tran top avg v(tac_out) from=$&top_from to=$&top_to
  let amplitude_v = top - level
  echo "reset_us_$&k = $&reset_us"
  echo "charge_pc_$&k = $&charge_pc"
  echo "release_v_$&k = $&release_v"
  echo "tail_pc_$&k = $&tail_pc"
  echo "amplitude_v_$&k = $&amplitude_v"
  let k = k + 1
end
.endc
.end
