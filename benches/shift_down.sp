shift_down: SAT to the 1.2 V logic, delays and static current
* ============================================================================
* shift_down.sp  SAT level shifter delays and static current
* ============================================================================

vdd    vdd    0      {vdd}
vddd   vddd   0      {vddd}
vload  vload  0      {vddd}

* SAT from a copy of the comparator's output buffer, with the phase logic's
* input and wiring as its load, high from 100 ns to 300 ns
vsrc   src    0      pwl(0 {vdd} 100n {vdd} 100.5n 0 300n 0 300.5n {vdd})
xdn    in     src    0      0      sg13_hv_nmos w=2u l=0.45u
xdp    in     src    vdd    vdd    sg13_hv_pmos w=4u l=0.4u
csat   in     0      20f

xdut   in     out    vddd   0      shift_down

* load: wiring and one small thin-oxide inverter
cload  out    0      10f
xln    outb   out    0      0      sg13_lv_nmos w=0.74u l=0.13u
xlp    outb   out    vload  vload  sg13_lv_pmos w=1.12u l=0.13u

.tran 10p 500n

.csparam in_half={vdd/2} out_half={vddd/2}

.control
save v(in) v(out) i(vddd)
run

* delays from 50 % to 50 %
meas tran t_in_rise  when v(in)=in_half   rise=1
meas tran t_out_rise when v(out)=out_half rise=1
meas tran t_in_fall  when v(in)=in_half   fall=1
meas tran t_out_fall when v(out)=out_half fall=1
let rise_delay_ns = 1e9*(t_out_rise - t_in_rise)
let fall_delay_ns = 1e9*(t_out_fall - t_in_fall)
let delay_skew_ns = abs(rise_delay_ns - fall_delay_ns)
echo "rise_delay_ns = $&rise_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "delay_skew_ns = $&delay_skew_ns"

* static current from VDDD, in each state
meas tran idd_high avg i(vddd) from=250n to=290n
meas tran idd_low  avg i(vddd) from=450n to=490n
let static_na = 1e9*max(abs(idd_high), abs(idd_low))
echo "static_na = $&static_na"
.endc
.end
