noise: ENC of the CSP with the 4 pF detector
* ============================================================================
* noise.sp  Output noise and charge transfer at idle
* ============================================================================
* ngspice devices are silent in transient, so the ENC is an estimate from
* .noise at the idle operating point. The post script shapes both spectra
* with CR-(RC)^4, tau = 1 us.
*
* The blocks are wired as in the channel schematic, with the control lines
* held at their idle levels by the bench. .noise has no .ic, and the reset
* loop stops Newton iteration when the control logic closes it at DC. The
* logic only holds rail levels at idle, so its noise does not reach CSP_OUT.

vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
xbias  ibias ib_csp ib_cmp ib_tac ib_ctl vref_in vref_tac vtac_low vq_rep vb_lpf vsw_fb vb_fb 0 vdd 0 bias
xcsp  in in csp_out sum rst clamp 0 vref_in vsw_fb vb_fb ib_csp vdd 0 0 csp
xcmp   csp_out vq_rep sat ib_cmp vdd 0 0 comparator
xbl    csp_out sum x hold xfer drift vb_lpf vdd 0 baseline
xtac   sum tac_out tac_rst vref_tac vtac_low ib_tac vdd 0 tac
xctest in     test   cap_cmim w=25.8u l=25.8u
rctlib ib_ctl vdd    1
vrst   rst    0      0
vhold  hold   0      0
vxfer  xfer   0      0
vtacr  tac_rst 0     {vdd}

* detector, TEST held at VSS through its 50 ohm driver, loads
cdet   det    0      4p
rdet   det    in     50
idet   0      det    dc 0 ac 1
vtest  tdrive 0      0
rtest  tdrive test   50
cout   csp_out 0     2p
ctac   tac_out 0     2p

.include design/csp_core.spice
.include design/csp.spice
* This deck's operating point goes straight to gmin stepping, with no direct
* Newton iteration from the zero guess; the channel benches instead start
* from the guesses of build/nodeset.spice.
.options sparse noopiter

.control
set filetype=ascii
noise v(csp_out) idet dec 20 1k 100meg 1
setplot noise1
write noise_spectra.raw
ac dec 20 1k 100meg
write transfer.raw v(csp_out)
.endc
.end
