power: static power of the channel at idle
* ============================================================================
* power.sp  Idle supply current from a transient
* ============================================================================
.include benches/fixture.spice

* no event
idet   0      det    0

.tran 10n 6u

.csparam supply={vdd}

.control
save i(vdd)
run
* the first microsecond is left out so the operating point has settled
meas tran supply_a avg i(vdd) from=1u to=6u
let static_mw = -1e3*supply*supply_a
echo "static_mw = $&static_mw"
.endc
.end
