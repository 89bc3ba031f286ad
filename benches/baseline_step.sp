baseline_step
* ============================================================================
* baseline_step.sp  Baseline memory settling, hold and transfer
* ============================================================================

.include design/baseline.spice

* This deck's operating point goes straight to gmin stepping, with no direct
* Newton iteration from the zero guess; the channel benches instead start
* from the guesses of build/nodeset.spice.
.options method=gear reltol=1e-4 noopiter

* ============================================================================
* Supplies and bias
* ============================================================================
vdd     VDD    0      {vdd}
vsum    sumsrc 0      0.6
rsum    sumsrc SUM    100
ibias   VDD    VB_LPF 100n
xbias   VB_LPF VB_LPF 0      0      sg13_hv_nmos w=1u l=20u

* ============================================================================
* Stimulus
* ============================================================================
* A 0.56 V residual step at 5 us, recovery at 160 us, then an event at
* 300 us. The event edge is the slow end seen in the channel: OUT falls
* 1.3 V in 50 ns to the SAT threshold and on to near VSS, and HOLD rises
* 30 ns after SAT. The reset brings OUT back 0.5 V below the held baseline
* before XFER.
vout    outsrc 0 pwl(0 2.0  5u 2.0  5.02u 1.44  160u 1.44  160.02u 2.0
+                    300u 2.0  300.075u 0.05  302u 0.05  302.6u 1.5  340u 1.5)
rout    outsrc OUT    1k
vhold   HOLD   0 pwl(0 0  300.08u 0  300.082u {vdd}  306u {vdd}  306.002u 0)
vxfer   XFER   0 pwl(0 0  304u 0  304.002u {vdd}  305u {vdd}  305.002u 0)

xbl     OUT    SUM    X      HOLD   XFER   DRIFT  VB_LPF VDD 0 baseline

.tran 10n 340u

* ============================================================================
* Figures
* ============================================================================

* settling after the residual step
.meas tran x_settled   find v(X)   at=155.02u
.meas tran out_settled find v(OUT) at=155.02u
.meas tran settle_error_mv param='1000*abs(x_settled-out_settled)'

* drift flag
.meas tran vdd_level   find v(VDD)   at=10.02u
.meas tran drift_early find v(DRIFT) at=10.02u
.meas tran drift_late  find v(DRIFT) at=155.02u
.meas tran drift_high  param='drift_early > 0.5*vdd_level ? 1 : 0'
.meas tran drift_low   param='drift_late  > 0.5*vdd_level ? 1 : 0'

* hold through the event edge
.meas tran x_before    find v(X)   at=299.99u
.meas tran x_held      find v(X)   at=301.05u
.meas tran hold_move_mv param='1000*abs(x_held-x_before)'

* transfer
.meas tran x_xfer      find v(X)   at=304.998u
.meas tran out_xfer    find v(OUT) at=304.998u
.meas tran xfer_error_mv param='1000*abs(x_xfer-out_xfer)'

* pedestal left by S_T opening
.meas tran x_open      find v(X)   at=305.5u
.meas tran out_open    find v(OUT) at=305.5u
.meas tran xfer_pedestal_mv param='1000*abs(x_open-out_open)'

* kick of X when S_H closes
.meas tran x_close     find v(X)   at=305.99u
.meas tran x_close_max max  v(X)   from=306u to=340u
.meas tran x_close_min min  v(X)   from=306u to=340u
.meas tran close_kick_mv param='1000*max(x_close_max-x_close, x_close-x_close_min)'

* supply current, quiet
.meas tran idd_avg     avg i(vdd) from=250u to=299u
.meas tran idd_ua      param='-1e6*idd_avg'

.end
