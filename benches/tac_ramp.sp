tac ramp, reset level and reset settling
* ============================================================================
* tac_ramp.sp  TAC full-scale ramp and reset recovery
* ============================================================================

.include design/tac.spice

.param t_release = 2u
.param t_sink    = 2.005u
.param t_charge  = 10u
.param t_short   = 13u
.param t_long    = 15u
.param t_edge    = 1n

vdd       vdd       0         {vdd}
ib        ib        0         dc 5u

* ----------------------------------------------------------------------------
* References and loads
* ----------------------------------------------------------------------------
vref      refs      0         dc 0.6
rref      refs      ref       100k
vlow      lows      0         dc 0.3
rlow      lows      low       100k
xcx       sum       x         cap_cmim w=25.8u l=25.8u
vx        x         0         dc 1.0
cl        out       0         2p

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* long reset, release, full scale; short reset, release; long reset, release
vrst      rst       0         pwl(0 {vdd} {t_release} {vdd} {t_release+t_edge} 0
+                                 {t_short} 0 {t_short+t_edge} {vdd} {t_short+0.5u} {vdd} {t_short+0.5u+t_edge} 0
+                                 {t_long} 0 {t_long+t_edge} {vdd} {t_long+2u} {vdd} {t_long+2u+t_edge} 0)

* 2 uA for 10 us is the 20 pC full scale
isink     sum       0         pwl(0 0 {t_sink} 0 {t_sink+10n} 2u {t_sink+t_charge} 2u {t_sink+t_charge+10n} 0)

xtac      sum       out       rst       ref       low       ib        vdd  0  tac

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
save v(out) i(vdd)
tran 2n 18.5u

meas tran flat_top    find v(out) at=12.9u
meas tran short_level find v(out) at=14.5u
meas tran held_level  find v(out) at=16.99u
meas tran long_level  find v(out) at=18.0u
meas tran idd_int     avg  i(vdd) from=7u    to=9u
meas tran idd_rst     avg  i(vdd) from=16.5u to=16.9u

let step        = flat_top - long_level
let error_mv    = 1000*(short_level - long_level)
let pedestal_mv = 1000*(long_level - held_level)
let int_ua      = -1e6*idd_int
let rst_ua      = -1e6*idd_rst

echo "reset_level_v = $&long_level"
echo "step_v = $&step"
echo "reset_error_mv = $&error_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "idd_integrating_ua = $&int_ua"
echo "idd_reset_ua = $&rst_ua"
.endc

.end
