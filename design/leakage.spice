* ============================================================================
* leakage.spice  Detector leakage compensator on IN
* ============================================================================

.subckt leakage IN OUT VQ_REP ACQ HOLD PON VB_FB IB_CTL VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmbc   NB    IB_CTL VDD  VDD  sg13_hv_pmos w=2u l=4u     ; 1 uA, unit of the control bias line
xmnb   NB    NB    VSS   VSS  sg13_hv_nmos w=1u l=8u     ; about 1 V: sink cascode gate and fast tail reference
xmbr   VRL   IB_CTL VDD  VDD  sg13_hv_pmos w=2u l=4u     ; 1 uA
xmvr   VRL   VRL   VSS   VSS  sg13_hv_nmos w=3u l=1u     ; copy of one VREF_IN diode unit of the bias block
xmbn   VCN   IB_CTL VDD  VDD  sg13_hv_pmos w=2u l=4u     ; 1 uA
xmcn   VCN   VCN   VSS   VSS  sg13_hv_nmos w=1u l=4u     ; about 0.9 V, NMOS cascode gate of the fast loop
xmbp   VBC   NB    VSS   VSS  sg13_hv_nmos w=1u l=8u     ; 1 uA
xmcp   VBC   VBC   VDD   VDD  sg13_hv_pmos w=1u l=20u    ; about VDD - 1.3 V, PMOS cascode gate of the fast loop

* The slow tail copies the DC feedback device at VB_FB (about 20 pA), so the
* slow loop's rate follows the feedback's own conductance over the corners.
xmpa   NSL   VB_FB VRL   VRL  sg13_hv_pmos w=0.15u l=80u ; feedback device unit
xmna   NSL   NSL   VSS   VSS  sg13_hv_nmos w=1u l=10u    ; pA diode
xmnm   PSL   NSL   VSS   VSS  sg13_hv_nmos w=1u l=10u    ; pA mirror
xmpd   PSL   PSL   VDD   VDD  sg13_hv_pmos w=1u l=10u    ; pA diode, PMOS side

* ----------------------------------------------------------------------------
* Sink on IN
* ----------------------------------------------------------------------------
* 1 Mohm of degeneration cuts the spread of the sink's gm from 100x to about
* 20x over 1 to 100 nA and costs 0.12 V at 100 nA.
xmc    IN    NB    SX    VSS  sg13_hv_nmos w=2u l=1u     ; cascode, n+ drain on IN, about 2 fF
xms    SX    G     SS    VSS  sg13_hv_nmos w=1u l=4u     ; sink, gate on the held node
xrs    SS    VSS   VSS        rhigh w=0.5u l=368u        ; 1 Mohm degeneration

* ----------------------------------------------------------------------------
* Held gate and its PI network
* ----------------------------------------------------------------------------
* R_Z C_H is the time in which the hold capacitor takes over the proportional
* part, 3 us, so the window can be short. The zero sits below the crossover
* from about 5 nA up; below that the loop rings but its errors are small.
xrz    G     GZ    VSS        rhigh w=1u l=220u          ; 0.3 Mohm
xch    GZ    VSS              cap_cmim w=81.6u l=81.6u   ; 10 pF hold capacitor

* Gate cleared during power-on, so no current is sunk until the window opens.
xmgc   G     PON   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ; clears the gate during PON
xmsc   S     PON   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ; clears the trim node during PON
xmsg   S     ACQ   GZ    VSS  sg13_hv_nmos w=0.5u l=0.45u ; trim node follows the hold capacitor in the window

* ----------------------------------------------------------------------------
* Fast loop, switched onto the gate in the acquisition window
* ----------------------------------------------------------------------------
* 0.2 Mohm between the sources sets gm near 8 uS and a linear range of about
* 0.2 V; 2 uA a side slews the hold capacitor at 0.2 V/us. The amplifier stays
* biased outside the window and only its output cascodes are switched, so no
* node of it is left to leakage, which stopped the operating point at ss_cold.
xmf1   FD1   OUT   FA    VSS  sg13_hv_nmos w=2u l=2u     ; CSP output side
xmf2   FD2   VQ_REP FB   VSS  sg13_hv_nmos w=2u l=2u     ; replica side
xrd    FA    FB    VSS        rhigh w=1u l=147u          ; 0.2 Mohm degeneration
xmta   FA    NB    VSS   VSS  sg13_hv_nmos w=2u l=8u     ; 2 uA tail
xmtb   FB    NB    VSS   VSS  sg13_hv_nmos w=2u l=8u     ; 2 uA tail

* Every mirror of the fast loop is a low-voltage cascode mirror, so that both
* output branches see the drain voltages of their diodes. A branch mismatch of
* 1 % is 20 nA, or 2.5 mV of offset on CSP_OUT at this gm.
xmp1   FD1X  FD1   VDD   VDD  sg13_hv_pmos w=2u l=4u     ; load
xmp1c  FD1   VBC   FD1X  VDD  sg13_hv_pmos w=4u l=1u     ; load cascode
xmp3   FNX   FD1   VDD   VDD  sg13_hv_pmos w=2u l=4u     ; copy to the NMOS mirror
xmp3c  FN    VBC   FNX   VDD  sg13_hv_pmos w=4u l=1u     ; copy cascode
xmn1   FN1   FN    VSS   VSS  sg13_hv_nmos w=4u l=1u     ; NMOS mirror input
xmn1c  FN    VCN   FN1   VSS  sg13_hv_nmos w=4u l=1u     ; NMOS mirror input cascode
xmp2   FD2X  FD2   VDD   VDD  sg13_hv_pmos w=2u l=4u     ; load
xmp2c  FD2   VBC   FD2X  VDD  sg13_hv_pmos w=4u l=1u     ; load cascode

* The gate can still fall to about 0.2 V, under the sink's threshold at every
* corner.
xmn2   GN    FN    VSS   VSS  sg13_hv_nmos w=4u l=1u     ; pulls the gate down
xmn2c  G     CNG   GN    VSS  sg13_hv_nmos w=4u l=1u     ; cascode, switched
xmp4   GP    FD2   VDD   VDD  sg13_hv_pmos w=2u l=4u     ; pushes the gate up
xmp4c  G     CPG   GP    VDD  sg13_hv_pmos w=4u l=1u     ; cascode, switched

* Outside the window the output cascodes are cut off, NMOS gate to VSS and
* PMOS gate to VDD. The two gates step in opposite directions, so their
* overlap charges on the held gate largely cancel.
xmai   ACQN  ACQ   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ; local inverter
xmaip  ACQN  ACQ   VDD   VDD  sg13_hv_pmos w=1u l=0.4u   ; local inverter
xmcnp  CNG   ACQ   VCN   VSS  sg13_hv_nmos w=0.5u l=0.45u ; passes VCN in the window
xmcnd  CNG   ACQN  VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ; cuts the NMOS cascode outside it
xmcpp  CPG   ACQN  VBC   VDD  sg13_hv_pmos w=1u l=0.4u   ; passes VBC in the window
xmcpd  CPG   ACQ   VDD   VDD  sg13_hv_pmos w=1u l=0.4u   ; cuts the PMOS cascode outside it

* ----------------------------------------------------------------------------
* Slow loop, off while the baseline memory holds
* ----------------------------------------------------------------------------
* The trim node S moves the floating hold capacitor through C_C, 0.2 % of it
* (about 1.5 nA over S's range at 100 nA), so with a 20 pA tail the loop
* crosses over near 200 rad/s at 100 nA, a decade below the residual decay
* through the feedback resistor. The pA diodes charge from 0 V at their own
* current, so after power-up the slow loop starts about a millisecond late and
* the gate holds the window's value until then.
xmst   ST    PSL   VDD   VDD  sg13_hv_pmos w=1u l=10u    ; pA tail
* The tail runs only in idle: the three series switches open while the baseline
* memory holds, during PON and in the acquisition window.
xmsw   SP    HOLD  SW2   VDD  sg13_hv_pmos w=0.5u l=0.4u ; tail switch, off while the baseline memory holds
xmsw2  SW2   ACQ   SW1   VDD  sg13_hv_pmos w=0.5u l=0.4u ; tail switch, off in the window
xmsw1  SW1   PON   ST    VDD  sg13_hv_pmos w=0.5u l=0.4u ; tail switch, off during PON
xms1   SD1   VQ_REP SP   SP   sg13_hv_pmos w=2u l=2u     ; replica side, own well
xms2   S     OUT   SP    SP   sg13_hv_pmos w=2u l=2u     ; CSP output side, own well
xmsn1  SD1   SD1   VSS   VSS  sg13_hv_nmos w=1u l=4u     ; mirror load
xmsn2  S     SD1   VSS   VSS  sg13_hv_nmos w=1u l=4u     ; mirror load
xcc    S     GZ               cap_cmim w=3.7u l=3.7u     ; 20 fF coupling, behind R_Z so S's noise stays off the gate
xcs    S     VSS              cap_cmim w=25.8u l=25.8u   ; 1 pF

.ends leakage
