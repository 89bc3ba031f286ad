tac_range: TAC full-scale step, output range and reset recovery
* ============================================================================
* tac_range.sp  TAC full-scale step and output range
* ============================================================================
* The TAC alone, integrating 20 pC from a 2 uA sink and a 0.56 pC residual
* correction through C_LPF, the largest step of the range.

.param t_release=2u t_sink=2.05u t_charge=10u t_correct=13u t_reset=16u t_edge=2n

vdd       vdd       0         {vdd}
ib        ib        0         dc 5u

* references as the bias block makes them, through their source impedance
vref      refs      0         dc 0.6
rref      refs      ref       150k
vlow      lows      0         dc 0.3
rlow      lows      low       75k

* C_LPF from X, which falls 0.56 V after the reset as S_T moves it to V1
xclpf     x         sum       cap_cmim w=25.8u l=25.8u
vx        x         0         pwl(0 2.0 {t_correct} 2.0 {t_correct + 1u} 1.44)
cl        out       0         2p

vrst      rst       0         pwl(0 {vdd} {t_release} {vdd} {t_release + t_edge} 0 {t_reset} 0 {t_reset + t_edge} {vdd})

* 2 uA for 10 us is the 20 pC full scale
isink     sum       0         pwl(0 0 {t_sink} 0 {t_sink + 10n} 2u {t_sink + t_charge} 2u {t_sink + t_charge + 10n} 0)

xtac      sum       out       rst       ref       low       ib        vdd  0  tac

* This deck's operating point goes straight to gmin stepping, with no direct
* Newton iteration from the zero guess; the channel benches instead start
* from the guesses of build/nodeset.spice.
.options noopiter

.tran 20n 19u

.csparam supply={vdd}
.csparam sink_start={t_sink} sink_length={t_charge} correct_end={t_correct + 1u} reset_start={t_reset}

.control
save v(out) v(sum) v(ref)
run

* reset level, the top of the ramp, the corrected flat top
let t_level = sink_start - 20n
let t_full = sink_start + sink_length + 5n
let t_flat = correct_end + 1u
meas tran level find v(out) at=$&t_level
meas tran reference find v(ref) at=$&t_flat
meas tran full_point find v(out) at=$&t_full
meas tran flat_top find v(out) at=$&t_flat
meas tran sum_flat find v(sum) at=$&t_flat

* The summing node must be back on VREF_TAC on the flat top, which it is
* not when the output stage runs out of room at the top of the ramp.
let step_v = flat_top - level
let top_headroom_v = supply - full_point
let sum_return_mv = 1e3*abs(sum_flat - reference)
echo "reset_level_v = $&level"
echo "step_v = $&step_v"
echo "top_headroom_v = $&top_headroom_v"
echo "sum_return_mv = $&sum_return_mv"

* the level 0.5 us into the next reset against its end
let t_early = reset_start + 0.5u
meas tran early find v(out) at=$&t_early
meas tran late avg v(out) from=18.5u to=19u
let reset_settle_mv = 1e3*abs(early - late)
echo "reset_settle_mv = $&reset_settle_mv"
.endc
.end
