shift_up: TEST_DRV to the 3.3 V logic, delays and static current
* ============================================================================
* shift_up.sp  TEST_DRV level shifter delays and static current
* ============================================================================

vdd    vdd    0      {vdd}
vddd   vddd   0      {vddd}

* 1.2 V edges of 0.2 ns through 1 kohm, high from 100 ns to 300 ns
vsrc   src    0      pwl(0 0 100n 0 100.2n {vddd} 300n {vddd} 300.2n 0)
rsrc   src    in     1k

xdut   in     out    vddd   vdd    0      shift_up

* load: the gates on DRV in the TEST driver, and wiring
cload  out    0      30f

.tran 10p 500n

.csparam in_half={vddd/2} out_half={vdd/2}

.control
save v(in) v(out) i(vddd) i(vdd)
run

* delays from 50 % to 50 %
meas tran t_in_rise  when v(in)=in_half   rise=1
meas tran t_out_rise when v(out)=out_half rise=1
meas tran t_in_fall  when v(in)=in_half   fall=1
meas tran t_out_fall when v(out)=out_half fall=1
let rise_delay_ns = 1e9*(t_out_rise - t_in_rise)
let fall_delay_ns = 1e9*(t_out_fall - t_in_fall)
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"

* static currents from VDDD and VDD, in each state
meas tran iddd_high avg i(vddd) from=250n to=290n
meas tran iddd_low  avg i(vddd) from=450n to=490n
meas tran idd_high  avg i(vdd)  from=250n to=290n
meas tran idd_low   avg i(vdd)  from=450n to=490n
let static_vddd_na = 1e9*max(abs(iddd_high), abs(iddd_low))
let static_vdd_na = 1e9*max(abs(idd_high), abs(idd_low))
echo "static_vddd_na = $&static_vddd_na"
echo "static_vdd_na = $&static_vdd_na"
.endc
.end
