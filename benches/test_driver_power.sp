test_driver_power: TEST through a supply ramp with DRV low
* ============================================================================
* test_driver_power.sp  TEST through a supply ramp with DRV low
* ============================================================================

.param t_ramp=10u t_probe=80u i_probe=10u

* supply ramp from 0 in 10 us, reference present throughout
vdd    vdd    0      pwl(0 0 {t_ramp} {vdd})
iref   vdd    iref   1u
rref   vdd    iref   1g

vdrv   drv    0      0

xdut   drv    test   iref   vdd    0      test_driver

* C_TEST to the virtual ground at IN, and wiring
ctest  test   0      1p
cwire  test   0      0.3p

* small-signal probe of the hold at the end
iprobe 0      test   pwl(0 0 {t_probe} 0 {t_probe + 100n} {i_probe})

* every node starts from the operating point at 0 V supply
.tran 10n 100u

.csparam probe_at={t_probe} probe_i={i_probe}

.control
save v(test) v(vdd) v(xdut.hold)
run

meas tran test_max max v(test) from=0 to=$&probe_at
let glitch_mv = 1e3*test_max
echo "glitch_mv = $&glitch_mv"

let probe_from = probe_at - 1u
let probe_to = probe_at + 10u
meas tran v_before find v(test) at=$&probe_from
meas tran v_after  find v(test) at=$&probe_to
let power_hold_ohm = (v_after - v_before)/probe_i
echo "power_hold_ohm = $&power_hold_ohm"
.endc
.end
