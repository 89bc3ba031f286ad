ctrl_sequence: phase sequence, pile-up, DRIFT and CLAMP cases
* ============================================================================
* ctrl_sequence.sp  Phase sequence and pile-up checks for ctrl
* ============================================================================

.include design/ctrl.spice

* ============================================================================
* Supply, bias and stimulus
* ============================================================================

vvdd    vdd     0   {vdd}
ibias   ib_ctl  0   dc 1u

* clean, pile-up, clean, DRIFT, CLAMP and recovery-window events
vsat    sat     0   pwl(0 0
+                       2u     0       2.005u  {vdd}   12u    {vdd}   12.005u 0
+                       25u    0       25.005u {vdd}   35u    {vdd}   35.005u 0
+                       36.5u  0       36.505u {vdd}   41.5u  {vdd}   41.505u 0
+                       50u    0       50.005u {vdd}   52u    {vdd}   52.005u 0
+                       61u    0       61.005u {vdd}   63u    {vdd}   63.005u 0
+                       82u    0       82.005u {vdd}   84u    {vdd}   84.005u 0
+                       88.2u  0       88.205u {vdd}   90.2u  {vdd}   90.205u 0)
vdrift  drift   0   pulse(0 {vdd} 60u   5n 5n 2u  200u)
vclamp  clamp   0   pulse(0 {vdd} 82.5u 5n 5n 1u  200u)

* ============================================================================
* Device under test
* ============================================================================

xctrl   sat clamp drift rst hold xfer tac_rst ft_valid pileup pon ib_ctl vdd 0 0 ctrl

crst    rst      0  100f
chold   hold     0  100f
cxfer   xfer     0  100f
ctac    tac_rst  0  100f
cft     ft_valid 0  100f
cpile   pileup   0  100f

* Tight truncation control is kept on purpose. With the default trtol the long
* 5 ns steps have flipped latches at phase hand-offs in simulation only.
.options method=gear reltol=1e-4 trtol=1

* ============================================================================
* Measurements
* ============================================================================

.control
save v(vdd) v(xctrl.recent) v(sat) v(rst) v(hold) v(xfer) v(tac_rst) v(ft_valid) v(pileup) vvdd#branch
op
let idle_ua = -vvdd#branch*1e6
echo "static_ua = $&idle_ua"

tran 2n 98u 0 5n
linearize v(vdd) v(xctrl.recent) v(sat) v(rst) v(hold) v(xfer) v(tac_rst) v(ft_valid) v(pileup)
let half  = v(vdd)[0]/2
let dt    = time[1] - time[0]
let n     = length(time)

* logic levels
let tac   = v(tac_rst)  gt half
let rst   = v(rst)      gt half
let hold  = v(hold)     gt half
let xfer  = v(xfer)     gt half
let ft    = v(ft_valid) gt half
let pile  = v(pileup)   gt half
let sat   = v(sat)      gt half

* edge markers
let tac_edge = abs(tac[1,n-1] - tac[0,n-2])
let late     = time[1,n-1]

* clean sequence
let w1 = (time gt 1u) * (time lt 22u)
let w1e = (late gt 1u) * (late lt 22u)
let tac_rst_edges = mean(tac_edge*w1e)*(n-1)
let xfer_us = mean(xfer*w1)*n*dt*1e6
let ft_us   = mean(ft*w1)*n*dt*1e6
let wlag = (time gt 2u) * (time lt 3u)
let rst_lag_ns = mean((1-tac)*(1-rst)*wlag)*n*dt*1e9
let whold = (time gt 1.9u) * (time lt 2.2u)
let hold_lag_ns = mean(sat*(1-hold)*whold)*n*dt*1e9
let wfall = (time gt 11.9u) * (time lt 12.2u)
let rst_fall_ns = mean((1-sat)*rst*wfall)*n*dt*1e9
let wmid = (time gt 14.4u) * (time lt 14.6u)
let pileup_clean = vecmax(pile*wmid)
let hold_gap = 1 - vecmin(hold + 1 - (time gt 2.1u)*(time lt 12.9u))

* pile-up during the flat top
let w2  = (time gt 24u) * (time lt 48u)
let w2e = (late gt 24u) * (late lt 48u)
let tac_rst_edges_pileup = mean(tac_edge*w2e)*(n-1)
let wft2 = ft * (time gt 38u) * (time lt 48u)
let pileup_in_ft = vecmin(pile + 1 - wft2) * vecmax(wft2)
let wft3 = ft * (time gt 50u) * (time lt 59u)
let pileup_next = vecmax(pile*wft3)

* DRIFT and CLAMP cases
let wft4 = ft * (time gt 63.2u) * (time lt 72u)
let pileup_drift = vecmin(pile + 1 - wft4) * vecmax(wft4)
let wft5 = ft * (time gt 84.2u) * (time lt 88.15u)
let pileup_clamp = vecmin(pile + 1 - wft5) * vecmax(wft5)

* SAT inside the recovery window
let wrec = (time gt 16u) * (time lt 20u)
let trec_us = mean((v(xctrl.recent) gt half)*wrec)*n*dt*1e6
let wft6 = ft * (time gt 90.3u) * (time lt 98u)
let pileup_recent = vecmin(pile + 1 - wft6) * vecmax(wft6)

echo "tac_rst_edges = $&tac_rst_edges"
echo "xfer_us = $&xfer_us"
echo "ft_us = $&ft_us"
echo "rst_lag_ns = $&rst_lag_ns"
echo "hold_lag_ns = $&hold_lag_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "pileup_clean = $&pileup_clean"
echo "hold_gap = $&hold_gap"
echo "pileup_in_ft = $&pileup_in_ft"
echo "tac_rst_edges_pileup = $&tac_rst_edges_pileup"
echo "pileup_next = $&pileup_next"
echo "pileup_drift = $&pileup_drift"
echo "pileup_clamp = $&pileup_clamp"
echo "trec_us = $&trec_us"
echo "pileup_recent = $&pileup_recent"
.endc

.end
