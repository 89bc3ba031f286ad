* ============================================================================
* csp_amp.spice  PMOS-input folded-cascode CSP amplifier
* ============================================================================
* INN is the detector side, INP the reference side; OUT falls as INN rises.
* The tail is built from units of the PMOS reference diode and the folding
* sinks from fingers of the NMOS sink diode, so the 20 uA cascode branches,
* the difference of the two, hold at every corner.

.subckt csp_amp INN INP OUT IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb   IB    IB    VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; 10 uA reference diode, PMOS unit
xrpb1  IB    PB1   VDD   rhigh w=0.5u l=368u                     ; four 1 Mohm units, with xcpb an 8 kHz low-pass
xrpb2  PB1   PB2   VDD   rhigh w=0.5u l=368u
xrpb3  PB2   PB3   VDD   rhigh w=0.5u l=368u
xrpb4  PB3   PBF   VDD   rhigh w=0.5u l=368u
xcpb   PBF   VDD         cap_cmim w=58u l=58u                    ; 5 pF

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
xm1    FOLDA INN   TAIL  TAIL sg13_hv_pmos w=1200u l=0.5u ng=60  ; 147 uA, gm 2.7 mS; gate about 2 pF
xm2    FOLDB INP   TAIL  TAIL sg13_hv_pmos w=1200u l=0.5u ng=60  ; reference device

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

.ends csp_amp
