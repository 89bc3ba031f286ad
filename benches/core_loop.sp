core_loop: loop gain of the drawn CSP core alone
* ============================================================================
* core_loop.sp  Loop gain of the CSP core with the detector
* ============================================================================
* The core is fed from ideal bench sources and closed at DC only, through a
* 1 Gohm resistor from a copy of OUT shifted down by 1.3 V, as the level above
* does. The test voltage is in series with VREF_IN, so T = H/(1-H) with
* H = V(IN)/V(plus).

vdd    vdd    0      {vdd}

* bias ports
iib    ib     0      10u
isref  vdd    sref   2u
iscas  vdd    scas   2u
vref   vref   0      0.7
vtest  vplus  vref   dc 0 ac 1

* core, sinks off, TAC node held
xdut   in in vplus out isink_tac rst 0 ib sref scas vdd 0 csp_core
vrst   rst    0      0
vsum   isink_tac 0   0.6
cout   out    0      2p

* feedback at DC only
eshift shifted 0     out 0 1
vshift shifted fb    1.3
rfb    fb     in     1g

* detector
cdet   det    0      4p
rdet   det    in     50

.include design/csp_core.spice

.ac dec 40 1k 1g

.control
run
let h = v(in)/v(vplus)
let loop = h/(1 - h)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_cross when loop_db=0 fall=1
meas ac phase_cross find loop_deg at=f_cross
meas ac dc_gain_db find loop_db at=1e3
let phase_margin_deg = 180 + phase_cross
let crossover_mhz = f_cross/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
