model_sinks: twin reset sinks, input node capacitance and sink noise
* ============================================================================
* model_sinks.sp  Sink currents, input capacitance and sink noise
* ============================================================================
* A block bench of the channel model. The sinks are on (RST high) with the
* input sink's drain on its own source, so its current is read against the
* voltage of IN during a reset. IN itself follows VREF_IN and the TAC sink
* works into a copy of VREF_TAC.

vdd    vdd    0      {vdd}
ibias  vdd    ibias  10u
rbias  vdd    ibias  1g
xbias  ibias ib_csp ib_cmp ib_tac ib_ctl vref_in vref_tac vtac_low vq_rep vb_lpf vsw_fb vb_fb 0 vdd 0 bias
rctlib ib_ctl vdd    1
rcmpib ib_cmp vdd    1

* sinks on, input sink drain swept
.param v_sink=0.7
xcsp   in    sink   csp_out tacsink rst clamp 0 vref_in vsw_fb vb_fb ib_csp vdd 0 0 csp
ein    in    0      vref_in 0 1
vsink  sink   0      dc {v_sink} ac 1
esum   sumx   0      vref_tac 0 1
vtacm  tacsink sumx  0
vrst   rst    0      {vdd}
cout   csp_out 0     2p

* TAC in reset, for its output noise
xtacn  sumn  tacn_out vdd vref_tac vtac_low ib_tac vdd 0 tac
ctacn  tacn_out 0    2p

* current probes for .noise
hin    noise_in  0   vsink 1
htac   noise_tac 0   vtacm 1

* saturated CSP with its own bias: IN held high through 10 Mohm, detector and
* C_TEST on IN
xbias2 ibias2 ib_csp2 ib_cmp2 ib_tac2 ib_ctl2 vref_in2 vref_tac2 vtac_low2 vq_rep2 vb_lpf2 vsw_fb2 vb_fb2 0 vdd 0 bias
ibias2 vdd    ibias2 10u
rbias2 vdd    ibias2 1g
rbias2c ib_cmp2 vdd  1
rbias2t ib_tac2 vdd  1
rbias2l ib_ctl2 vdd  1
xcsp2  in2   in2    out2   tac2   0   clamp2 0 vref_in2 vsw_fb2 vb_fb2 ib_csp2 vdd 0 0 csp
vhigh  high   0      2.0
rhold  high   in2    10meg
iac    0      in2    dc 0 ac 1
cdet   det2   0      4p
rdet   det2   in2    50
xctest in2   test2  cap_cmim w=25.8u l=25.8u
rtest  test2  0      50
vtac2  tac2   0      {vdd/2}
cout2  out2   0      2p

.include design/csp.spice
.options sparse noopiter

.control
set wr_singlescale
set wr_vecnames
op
echo "v_in_idle = $&v(in)"
echo "v_tac_sum = $&v(sumx)"
echo "v_out_floor = $&v(out2)"
echo "v_q_replica = $&v(vq_rep)"
echo "i_sink_idle_a = $&i(vsink)"
echo "i_tac_a = $&i(vtacm)"

* sink current noise at the operating point
noise v(noise_in) vsink dec 10 1 100meg 1
setplot noise1
wrdata noise_sink_in.txt onoise_spectrum
noise v(noise_tac) vsink dec 10 1 100meg 1
setplot noise3
wrdata noise_sink_tac.txt onoise_spectrum
noise v(tacn_out) vsink dec 10 1 100meg 1
setplot noise5
wrdata noise_tac_out.txt onoise_spectrum

* input sink current against its drain voltage
dc vsink 0.3 4.2 0.05
wrdata sink_sweep.txt -i(vsink)

* capacitance of IN with the CSP saturated
ac lin 3 200k 1meg
let c_in = imag(1/v(in2))/(2*pi*real(frequency))
let c_in_f = c_in[2]
echo "c_in_f = $&c_in_f"
.endc
.end
