* ============================================================================
* sinks.spice  Twin cascoded 2 uA reset sinks
* ============================================================================
* The matched devices stay biased at every moment. Only the shared cascode
* gate is switched, so a reset never recharges the large gate node.

.subckt sinks DIN DTAC RST IREF ICAS VDD VSS

* ----------------------------------------------------------------------------
* Reference diode, four units
* ----------------------------------------------------------------------------
xmr1   IREF  IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; 175 um2 unit
xmr2   IREF  IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; 175 um2 unit
xmr3   IREF  IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; 175 um2 unit
xmr4   IREF  IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; 175 um2 unit

* ----------------------------------------------------------------------------
* Input sink, 700 um2 in four units
* ----------------------------------------------------------------------------
xmi1   SI    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; 0.3 % ratio needs 700 um2
xmi2   SI    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; unit
xmi3   SI    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; unit
xmi4   SI    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; unit
xmci   DIN   CG    SI    VSS  sg13_hv_nmos w=4u l=1u    ; cascode, n+ drain on IN

* ----------------------------------------------------------------------------
* TAC sink, 700 um2 in four units
* ----------------------------------------------------------------------------
xmt1   ST    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; 0.3 % ratio needs 700 um2
xmt2   ST    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; unit
xmt3   ST    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; unit
xmt4   ST    IREF  VSS   VSS  sg13_hv_nmos w=5u l=35u   ; unit
xmct   DTAC  CG    ST    VSS  sg13_hv_nmos w=4u l=1u    ; cascode, works down to 0.5 V on SUM

* ----------------------------------------------------------------------------
* Cascode gate level and switch
* ----------------------------------------------------------------------------
xmcb   ICAS  ICAS  VSS   VSS  sg13_hv_nmos w=1u l=6u    ; VCAS near 1.1 V at 2 uA
xccas  ICAS  VSS         cap_cmim w=20u l=20u           ; 0.6 pF reservoir for the gate charge
xminv1 RSTB  RST   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ; local inverter
xmipv1 RSTB  RST   VDD   VDD  sg13_hv_pmos w=2u l=0.4u  ; local inverter
xmcgp  CG    RST   ICAS  VSS  sg13_hv_nmos w=4u l=0.45u ; connects CG to VCAS during RST
xmcgn  CG    RSTB  VSS   VSS  sg13_hv_nmos w=2u l=0.45u ; holds CG at VSS between resets

.ends sinks
