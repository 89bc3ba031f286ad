test_driver: TEST step, return ramp, hold and hold noise
* ============================================================================
* test_driver.sp  TEST step, return ramp and hold
* ============================================================================

.param t_rise=10u t_fall=12u t_probe=39m i_probe=10u

vdd    vdd    0      {vdd}

* reference as the channel's IBIAS, on its own source so i(vdd) leaves it out
vddref vddref 0      {vdd}
iref   vddref iref   1u
rref   vddref iref   1g

* DRV high for 2 us, as long as the sequencer holds TEST_DRV for a 3.3 pC test
vdrv   drv    0      pwl(0 0 {t_rise} 0 {t_rise + 1n} {vdd} {t_fall} {vdd} {t_fall + 1n} 0)

xdut   drv    test   iref   vdd    0      test_driver

* C_TEST to the virtual ground at IN, and wiring
ctest  test   0      1p
cwire  test   0      0.3p

* small-signal probe of the hold at the end
iprobe 0      test   dc 0 ac 1 pwl(0 0 {t_probe} 0 {t_probe + 1u} {i_probe})

.options sparse
.tran 10u 40m 0 10u

.csparam supply={vdd} rise_at={t_rise} fall_at={t_fall} probe_at={t_probe} probe_i={i_probe}

.control
* ----------------------------------------------------------------------------
* Held state: impedance and noise at the operating point
* ----------------------------------------------------------------------------
op
ac lin 1 1k 1k
let hold_ac_ohm = mag(v(test))
echo "hold_ac_ohm = $&hold_ac_ohm"
noise v(test) iprobe lin 1 1k 1k
let noise_1k_nv = 1e9*onoise_spectrum
echo "noise_1k_nv = $&noise_1k_nv"
noise v(test) iprobe lin 1 100k 100k
let noise_100k_nv = 1e9*onoise_spectrum
echo "noise_100k_nv = $&noise_100k_nv"
noise v(test) iprobe lin 1 1meg 1meg
let noise_1meg_nv = 1e9*onoise_spectrum
echo "noise_1meg_nv = $&noise_1meg_nv"

* ----------------------------------------------------------------------------
* Step, return ramp and hold
* ----------------------------------------------------------------------------
save v(test) v(drv) v(xdut.hold) v(xdut.det) i(vdd)
tran 10u 40m 0 10u

* step
let lo = 0.1*supply
let hi = 0.9*supply
meas tran t10 when v(test)=lo rise=1
meas tran t90 when v(test)=hi rise=1
let rise_ns = 1e9*(t90 - t10)
echo "rise_ns = $&rise_ns"
let top_from = rise_at + 100n
meas tran test_top max v(test) from=$&top_from to=$&fall_at
let top_pct = 100*test_top/supply
echo "top_pct = $&top_pct"

* return ramp
let fall_from = fall_at + 1n
meas tran t_low when v(test)=lo fall=1 td=$&fall_from
meas tran t_end when v(test)=10m fall=1 td=$&fall_from
let ramp_ms = 1e3*(t_low - fall_at)
let return_ms = 1e3*(t_end - fall_at)
echo "ramp_ms = $&ramp_ms"
echo "return_ms = $&return_ms"

* TEST where the hold begins to close
meas tran close_level find v(test) when v(xdut.hold)=lo rise=1 td=$&fall_from
let close_level_mv = 1e3*close_level
echo "close_level_mv = $&close_level_mv"

* hold at the end
let probe_from = probe_at - 500u
let probe_to = probe_at + 500u
meas tran v_before find v(test) at=$&probe_from
meas tran v_after  find v(test) at=$&probe_to
let hold_ohm = (v_after - v_before)/probe_i
echo "hold_ohm = $&hold_ohm"
meas tran idd_held avg i(vdd) from=30m to=$&probe_at
let held_ua = -1e6*idd_held
echo "held_ua = $&held_ua"

* Slope on a 10 us grid, so that sub-millivolt switching ripple at the
* step's end does not count as a ramp.
set slope_from = $&fall_from
set slope_to = $&t_low
linearize v(test)
let slope = -1e-3*deriv(v(test))
meas tran steepest max slope from=$slope_from to=$slope_to
echo "steepest_v_per_ms = $&steepest"
.endc
.end
