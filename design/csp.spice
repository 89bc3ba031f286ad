* ============================================================================
* csp.spice  CSP with its feedback network, clamp and sink bias
* ============================================================================

.subckt csp IN SINK_IN OUT ISINK_TAC RST CLAMP PON VREF_IN VSW_FB VB_FB IB_CSP VDD VSS FAST

* ----------------------------------------------------------------------------
* Drawn core and sink bias
* ----------------------------------------------------------------------------
xcore  IN    SINK_IN VREF_IN OUT ISINK_TAC RST PON IB_CSP SREF SCAS VDD VSS csp_core
xmsr   SREF  IB_CSP VDD  VDD  sg13_hv_pmos w=1.6u l=2u  ; 2 uA sink reference
xmsc   SCAS  IB_CSP VDD  VDD  sg13_hv_pmos w=1.6u l=2u  ; 2 uA cascode bias
xcwin  IN    VSS         cparasitic c=60f               ; input wiring outside the drawn core

* ----------------------------------------------------------------------------
* Fast-reset mode
* ----------------------------------------------------------------------------
* FAST adds a second reference unit, so both twin sinks carry about 4.4 uA and
* keep their ratio. At that current the sinks need about 0.1 V more drain
* voltage, so half a unit more into SCAS lifts the cascode gate by about
* 0.11 V. A whole unit would push the TAC sink's cascode out of saturation at
* ff_cold, where SUM sits near 0.52 V. The added units are switched at their
* gates, which leaves no floating node between resets.
xmsr2  SREF  FG    VDD   VDD  sg13_hv_pmos w=1.6u l=2u  ; second 2 uA reference unit
xmsc2  SC1   IB_CSP VDD  VDD  sg13_hv_pmos w=1.6u l=2u  ; two units in series, about 1 uA
xmsc3  SCAS  FG    SC1   VDD  sg13_hv_pmos w=1.6u l=2u
xmfg   FG    FASTB IB_CSP VDD sg13_hv_pmos w=2u l=0.4u  ; passes the bias gate in FAST
xmfo   FG    FAST  VDD   VDD  sg13_hv_pmos w=2u l=0.4u  ; holds the added units off
xmfn   FASTB FAST  VSS   VSS  sg13_hv_nmos w=1u l=0.45u ; local inverter
xmfp   FASTB FAST  VDD   VDD  sg13_hv_pmos w=2u l=0.4u  ; local inverter

* ----------------------------------------------------------------------------
* DC feedback: level shift, PMOS resistor, series switch
* ----------------------------------------------------------------------------
xmls   VDD   OUT   LS    VSS  sg13_hv_nmos w=2u l=20u   ; follower, V_Q = VREF_IN + 1.3 V, 40 um2 against the replica
xmlsb  LS    NLS   VSS   VSS  sg13_hv_nmos w=4u l=16u   ; follower bias, 64 um2
xmplb  NLS   IB_CSP VDD  VDD  sg13_hv_pmos w=4u l=10u   ; about 1 uA, 40 um2
xmnlb  NLS   NLS   VSS   VSS  sg13_hv_nmos w=4u l=16u   ; mirror diode
xmf    LS    VB_FB FB    FB   sg13_hv_pmos w=0.15u l=80u ; about 0.6 Gohm near zero
xcfg   VB_FB VSS         cap_cmim w=58u l=58u           ; 5 pF, quiet feedback gate

* The feedback device is a distributed RC line: a longer channel raises its
* resistance but its gate capacitance adds induced gate noise, so 80 um is the
* minimum of the two (about 50 e). Without xcfg the 5 nA gate bias couples its
* shot noise into IN through that capacitance.
xms    IN    SWG   FB    VSS  sg13_hv_nmos w=0.5u l=1u  ; self-cutting series switch, n+ on IN

* From 0 V, only the feedback resistor could bring IN its idle charge of about
* 1.6 pC, over milliseconds. During PON this switch closes the DC loop around
* the level shift with a few kilohms, so IN settles on VREF_IN and OUT on V_Q
* within microseconds, and the amplifier never saturates.
xmpor  IN    PON   LS    VSS  sg13_hv_nmos w=1u l=0.45u ; n+ on IN, off with PON low
xmsgp  SWG   RSTB  VSW_FB VSS sg13_hv_nmos w=0.5u l=0.45u ; passes VSW_FB between resets
xmsgn  SWG   RST   VSS   VSS  sg13_hv_nmos w=0.5u l=0.45u ; pulls the switch gate low in a reset
xminv  RSTB  RST   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ; local inverter
xmipv  RSTB  RST   VDD   VDD  sg13_hv_pmos w=2u l=0.4u  ; local inverter

* ----------------------------------------------------------------------------
* Input clamp, n+ only on IN
* ----------------------------------------------------------------------------
xmcl   IN    IN    CLK   VSS  sg13_hv_nmos w=80u l=0.5u ng=8  ; 1 uA at about 3.8 V (27 C), 3.65 V (85 C), 3.95 V (-20 C)
xmkb   CLK   IB_CSP VDD  VDD  sg13_hv_pmos w=1.6u l=2u  ; 2 uA into the clamp node
xmk    CLK   CLG   VSS   VDD  sg13_hv_pmos w=400u l=0.4u ng=40 ; follower sinks the clamp current, 2 mA at 40 pC
xmks   CLD   CLG   CLK   VDD  sg13_hv_pmos w=4u l=0.4u  ; 1/100 sense copy of the follower
xmkd   CLD   CLD   VSS   VSS  sg13_hv_nmos w=1u l=2u    ; sense diode
xmgb   CLG   IB_CSP VDD  VDD  sg13_hv_pmos w=0.8u l=2u  ; 1 uA
xmg1   CLG   CLG   CLM   VSS  sg13_hv_nmos w=1u l=8u    ; reference stack, about 2.2 V
xmg2   CLM   CLM   VSS   VSS  sg13_hv_nmos w=1u l=4u    ; reference stack
xmcs   CLS   CLD   VSS   VSS  sg13_hv_nmos w=1u l=2u    ; mirrors the sense current
xmcp   CLS   IB_CSP VDD  VDD  sg13_hv_pmos w=0.4u l=10u ; 40 nA threshold, about twice the idle sense current
xmci1  CLAMP CLS   VSS   VSS  sg13_hv_nmos w=1u l=0.45u ; output inverter
xmci2  CLAMP CLS   VDD   VDD  sg13_hv_pmos w=2u l=0.4u  ; output inverter

.ends csp
