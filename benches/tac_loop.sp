tac op-amp loop gain, integrating and reset
* ============================================================================
* tac_loop.sp  TAC op-amp loop gain in both modes
* ============================================================================

.include design/tac.spice

vdd       vdd       0         {vdd}

* ----------------------------------------------------------------------------
* Integrating mode at three output levels
* ----------------------------------------------------------------------------

* The integrator has no DC path around C_TAC. A 1e9 H inductor in series with a level
* source closes the loop at DC only, so the op-amp holds SUM at VREF_TAC and TAC_OUT
* at VREF_TAC plus the level source, and the loop is open above a few hertz.

* output near 0.3 V
xtac_lo   sum_lo    out_lo    0         ref_lo    low_lo    ib_lo     vdd  0  tac
ib_lo     ib_lo     0         dc 5u
vref_lo   refs_lo   0         dc 0.6
rref_lo   refs_lo   refr_lo   100k
vac_lo    refr_lo   ref_lo    dc 0 ac 1
vlow_lo   lows_lo   0         dc 0.3
rlow_lo   lows_lo   low_lo    100k
ldc_lo   out_lo    dc_lo    1e9
vdc_lo   dc_lo     sum_lo   dc -0.3
xcx_lo    sum_lo    x_lo      cap_cmim w=25.8u l=25.8u
vx_lo     x_lo      0         dc 1.0
cl_lo     out_lo    0         2p

* output near 1.5 V
xtac_mid  sum_mid   out_mid   0         ref_mid   low_mid   ib_mid    vdd  0  tac
ib_mid    ib_mid    0         dc 5u
vref_mid  refs_mid  0         dc 0.6
rref_mid  refs_mid  refr_mid  100k
vac_mid   refr_mid  ref_mid   dc 0 ac 1
vlow_mid  lows_mid  0         dc 0.3
rlow_mid  lows_mid  low_mid   100k
ldc_mid   out_mid    dc_mid    1e9
vdc_mid   dc_mid     sum_mid   dc 0.9
xcx_mid   sum_mid   x_mid     cap_cmim w=25.8u l=25.8u
vx_mid    x_mid     0         dc 1.0
cl_mid    out_mid   0         2p

* output near 2.7 V
xtac_hi   sum_hi    out_hi    0         ref_hi    low_hi    ib_hi     vdd  0  tac
ib_hi     ib_hi     0         dc 5u
vref_hi   refs_hi   0         dc 0.6
rref_hi   refs_hi   refr_hi   100k
vac_hi    refr_hi   ref_hi    dc 0 ac 1
vlow_hi   lows_hi   0         dc 0.3
rlow_hi   lows_hi   low_hi    100k
ldc_hi   out_hi    dc_hi    1e9
vdc_hi   dc_hi     sum_hi   dc 2.1
xcx_hi    sum_hi    x_hi      cap_cmim w=25.8u l=25.8u
vx_hi     x_hi      0         dc 1.0
cl_hi     out_hi    0         2p

* ----------------------------------------------------------------------------
* Reset mode
* ----------------------------------------------------------------------------

* In reset the op-amp follows VTAC_LOW, so the test source sits in that pin.
xtac_rst  sum_rst   out_rst   vdd       ref_rst   low_rst   ib_rst    vdd  0  tac
ib_rst    ib_rst    0         dc 5u
vref_rst  refs_rst  0         dc 0.6
rref_rst  refs_rst  ref_rst   100k
vlow_rst  lows_rst  0         dc 0.3
rlow_rst  lows_rst  lowr_rst  100k
vac_rst   lowr_rst  low_rst   dc 0 ac 1
xcx_rst   sum_rst   x_rst     cap_cmim w=25.8u l=25.8u
vx_rst    x_rst     0         dc 1.0
cl_rst    out_rst   0         2p


* This deck's operating point goes straight to gmin stepping, with no direct
* Newton iteration from the zero guess; the channel benches instead start
* from the guesses of build/nodeset.spice.
.options method=gear reltol=1e-4 noopiter

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(sum_lo) v(ref_lo) v(sum_mid) v(ref_mid) v(sum_hi) v(ref_hi) v(out_rst) v(low_rst) v(out_lo) v(out_mid) v(out_hi)
op
echo "out_lo_v = $&v(out_lo)"
echo "out_mid_v = $&v(out_mid)"
echo "out_hi_v = $&v(out_hi)"
ac dec 100 1 1g

* closed-loop to loop gain
let h_lo  = v(sum_lo)/v(ref_lo)
let h_mid = v(sum_mid)/v(ref_mid)
let h_hi  = v(sum_hi)/v(ref_hi)
let h_rst = v(out_rst)/v(low_rst)

foreach mode lo mid hi rst
  let t = h_$mode/(1 - h_$mode)
  let tmag = mag(t)
  let tph  = 180/pi*cph(t)
  let last = length(tmag) - 1
  let k = 0
  let margin = 1000
  while k < last
    if (tmag[k] ge 1) and (tmag[k+1] lt 1)
      let fraction = ln(tmag[k])/(ln(tmag[k]) - ln(tmag[k+1]))
      let margin = 180 + tph[k] + fraction*(tph[k+1] - tph[k])
      let crossing = exp(ln(frequency[k]) + fraction*(ln(frequency[k+1]) - ln(frequency[k])))
      let k = last
    end
    let k = k + 1
  end
  if margin ge 1000
    echo "tac_loop error: loop gain of mode $mode never crosses 0 dB"
    quit 1
  end
  let pm_$mode = margin
  let fc_$mode = real(crossing)/1e6
  let gain_$mode = db(tmag[0])
end

* worst cases
let pm_integrating = pm_lo
if pm_mid lt pm_integrating
  let pm_integrating = pm_mid
end
if pm_hi lt pm_integrating
  let pm_integrating = pm_hi
end
let worst = pm_integrating
if pm_rst lt worst
  let worst = pm_rst
end
let gain_min = gain_lo
if gain_mid lt gain_min
  let gain_min = gain_mid
end
if gain_hi lt gain_min
  let gain_min = gain_hi
end

echo "pm_low_output_deg = $&pm_lo"
echo "pm_mid_output_deg = $&pm_mid"
echo "pm_high_output_deg = $&pm_hi"
echo "pm_integrating_deg = $&pm_integrating"
echo "pm_reset_deg = $&pm_rst"
echo "phase_margin_deg = $&worst"
echo "crossover_integrating_mhz = $&fc_mid"
echo "crossover_reset_mhz = $&fc_rst"
echo "loop_gain_min_db = $&gain_min"
.endc

.end
