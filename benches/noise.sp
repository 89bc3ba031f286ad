noise: ENC of the CSP with the 4 pF detector
* ============================================================================
* noise.sp  Output noise and charge transfer at idle
* ============================================================================
* ngspice devices are silent in transient, so the ENC is an estimate from
* .noise at the idle operating point. The post script shapes both spectra
* with CR-(RC)^4, tau = 1 us.
.include benches/fixture.spice

idet   0      det    dc 0 ac 1
.options sparse

.control
set filetype=ascii
noise v(csp_out) idet dec 20 1k 100meg 1
setplot noise1
write noise_spectra.raw
ac dec 20 1k 100meg
write transfer.raw v(csp_out)
.endc
.end
