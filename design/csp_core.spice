* ============================================================================
* csp_core.spice  CSP amplifier, feedback capacitor and twin sinks
* ============================================================================
* The drawn core. The input sink's drain has its own port, SINK_IN, which the
* level above ties to IN, so a bench can measure the reset current there.

.subckt csp_core IN SINK_IN VREF_IN OUT ISINK_TAC RST PON IB SREF SCAS VDD VSS

* ============================================================================
* Amplifier
* ============================================================================
* The tail is built from units of the PMOS reference diode and the folding
* sinks from fingers of the NMOS sink diode, so the 20 uA cascode branches,
* the difference of the two, hold at every corner.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb   IB    IB    VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; 10 uA reference diode, PMOS unit
xrpb1  IB    PB1   VDD   rhigh w=0.5u l=368u                     ; four 1 Mohm units, with xcpb an 8 kHz low-pass
xrpb2  PB1   PB2   VDD   rhigh w=0.5u l=368u
xrpb3  PB2   PB3   VDD   rhigh w=0.5u l=368u
xrpb4  PB3   PBF   VDD   rhigh w=0.5u l=368u
xcpb   PBF   VDD         cap_cmim w=58u l=58u                    ; 5 pF

* The 20 us filter would leave the amplifier unbiased at the end of PON, so
* PON shorts it.
xmbyp  PBF   PONB  IB    VDD  sg13_hv_pmos w=2u   l=0.4u         ; filter bypass during PON
xmbyi  PONB  PON   VSS   VSS  sg13_hv_nmos w=1u   l=0.45u        ; local inverter
xmbyq  PONB  PON   VDD   VDD  sg13_hv_pmos w=2u   l=0.4u         ; local inverter

* sink diode, 10 uA
xmpc   NCP   PBF   VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; one PMOS unit
xmnb   NCP   NCP   VSS   VSS  sg13_hv_nmos w=8u   l=10u          ; one sink finger, 16 x gain to the sinks

* NMOS cascode gate, 2.5 uA
xmpn1  VCN1  PBF   VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; quarter unit
xmpn2  VCN2  PBF   VCN1  VDD  sg13_hv_pmos w=8u   l=2u
xmpn3  VCN3  PBF   VCN2  VDD  sg13_hv_pmos w=8u   l=2u
xmpn4  VCN   PBF   VCN3  VDD  sg13_hv_pmos w=8u   l=2u
xmncd  VCN   VCN   VSS   VSS  sg13_hv_nmos w=1u   l=9u           ; fold nodes near 0.5 V, 0.1 V above the sinks' V_DS,sat

* PMOS cascode gate, 2.5 uA
xmnp1  VCP   NCP   VP1   VSS  sg13_hv_nmos w=8u   l=10u           ; four sink fingers in series, a quarter of the diode
xmnp2  VP1   NCP   VP2   VSS  sg13_hv_nmos w=8u   l=10u
xmnp3  VP2   NCP   VP3   VSS  sg13_hv_nmos w=8u   l=10u
xmnp4  VP3   NCP   VSS   VSS  sg13_hv_nmos w=8u   l=10u
xmpcd  VCP   VCP   VDD   VDD  sg13_hv_pmos w=1u   l=5u           ; mirror load V_DS about 0.6 V, 0.2 V above saturation

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmtail TAIL  PBF   VDD   VDD  sg13_hv_pmos w=224u l=2u ng=28     ; 28 units, 293 uA
xm1    FOLDA IN   TAIL  TAIL sg13_hv_pmos w=1200u l=0.5u ng=60  ; 147 uA, gm 2.7 mS; gate about 2 pF
xm2    FOLDB VREF_IN   TAIL  TAIL sg13_hv_pmos w=1200u l=0.5u ng=60  ; reference device

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
xm3    FOLDA NCP   VSS   VSS  sg13_hv_nmos w=128u l=10u ng=16    ; 167 uA, V_ov 0.55 V, gm 0.24 of the input device's
xm4    FOLDB NCP   VSS   VSS  sg13_hv_nmos w=128u l=10u ng=16    ; large area for low 1/f
xm5    OUT   VCN   FOLDA VSS  sg13_hv_nmos w=40u  l=1u ng=4      ; 20 uA
xm6    MIRR  VCN   FOLDB VSS  sg13_hv_nmos w=40u  l=1u ng=4      ; 20 uA

* fold clamps
* The tail exceeds a sink, so with one input device cut off the other fold node
* would rise to the tail and lift it to VDD, and xm2's gate capacitance would pump
* VREF_IN. The clamps take the excess near 1.3 V; the well on TAIL keeps them
* below 2 nA at idle.
xm11   VSS   VSS   FOLDA TAIL sg13_hv_pmos w=20u  l=0.5u
xm12   VSS   VSS   FOLDB TAIL sg13_hv_pmos w=20u  l=0.5u

* ----------------------------------------------------------------------------
* PMOS cascode mirror load
* ----------------------------------------------------------------------------
xm7    PCA   MIRR  VDD   VDD  sg13_hv_pmos w=16u  l=4u           ; output-side mirror, V_ov 0.55 V for a low gm
xm8    PCB   MIRR  VDD   VDD  sg13_hv_pmos w=16u  l=4u           ; diode-side mirror
xm9    OUT   VCP   PCA   VDD  sg13_hv_pmos w=20u  l=0.5u ng=2    ; output cascode
xm10   MIRR  VCP   PCB   VDD  sg13_hv_pmos w=20u  l=0.5u ng=2    ; low-voltage cascode, diode side

* ============================================================================
* Feedback capacitor
* ============================================================================
xcf    IN    OUT         cap_cmim w=25.8u l=25.8u       ; C_F = 1 pF, top plate on IN

* ============================================================================
* Twin reset sinks
* ============================================================================
* The matched devices stay biased at every moment. Only the shared cascode
* gate is switched, so a reset never recharges the large gate node.

* ----------------------------------------------------------------------------
* Reference diode, four units
* ----------------------------------------------------------------------------
xsr1   SREF      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; 175 um2 unit
xsr2   SREF      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; 175 um2 unit
xsr3   SREF      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; 175 um2 unit
xsr4   SREF      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; 175 um2 unit

* ----------------------------------------------------------------------------
* Input sink, 700 um2 in four units
* ----------------------------------------------------------------------------
xsi1   SRCI      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; 0.3 % ratio needs 700 um2
xsi2   SRCI      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; unit
xsi3   SRCI      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; unit
xsi4   SRCI      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; unit
xsci   SINK_IN   SCG       SRCI      VSS       sg13_hv_nmos w=4u l=1u   ; cascode, n+ drain on IN

* ----------------------------------------------------------------------------
* TAC sink, 700 um2 in four units
* ----------------------------------------------------------------------------
xst1   SRCT      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; 0.3 % ratio needs 700 um2
xst2   SRCT      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; unit
xst3   SRCT      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; unit
xst4   SRCT      SREF      VSS       VSS       sg13_hv_nmos w=5u l=35u  ; unit
xsct   ISINK_TAC SCG       SRCT      VSS       sg13_hv_nmos w=4u l=1u   ; cascode, works down to 0.5 V on SUM

* ----------------------------------------------------------------------------
* Cascode gate level and switch
* ----------------------------------------------------------------------------
xscb   SCAS      SCAS      VSS       VSS       sg13_hv_nmos w=1u l=6u   ; VCAS near 1.1 V at 2 uA
xscas  SCAS      VSS                           cap_cmim w=20u l=20u     ; 0.6 pF reservoir for the gate charge
xsinvn SRSTB     RST       VSS       VSS       sg13_hv_nmos w=1u l=0.45u ; local inverter
xsinvp SRSTB     RST       VDD       VDD       sg13_hv_pmos w=2u l=0.4u ; local inverter
xscgp  SCG       RST       SCAS      VSS       sg13_hv_nmos w=4u l=0.45u ; connects SCG to VCAS during RST
xscgn  SCG       SRSTB     VSS       VSS       sg13_hv_nmos w=2u l=0.45u ; holds SCG at VSS between resets

.ends csp_core
