* ============================================================================
* csp_amp.spice  PMOS-input folded-cascode CSP amplifier
* ============================================================================
* INN is the detector side, INP the reference side; OUT falls as INN rises.
* Every current is a whole number of units of the 10 uA reference diode (PMOS
* 8u/2u) or of the 2.5 uA sink diode (NMOS 3u/8u, four in series), so the
* cascode branches carry the difference of two matched currents at every corner.

.subckt csp_amp INN INP OUT IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb   IB    IB    VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; 10 uA reference diode, PMOS unit
xrpb1  IB    PB1   VDD   rhigh w=0.5u l=368u                     ; four 1 Mohm units, with xcpb a 8 kHz low-pass for the bias noise
xrpb2  PB1   PB2   VDD   rhigh w=0.5u l=368u
xrpb3  PB2   PB3   VDD   rhigh w=0.5u l=368u
xrpb4  PB3   PBF   VDD   rhigh w=0.5u l=368u
xcpb   PBF   VDD         cap_cmim w=58u l=58u                    ; 5 pF

* sink diode, 10 uA
xmpc   NCP   PBF   VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; one PMOS unit
xmnb   NCP   NCP   VSS   VSS  sg13_hv_nmos w=8u   l=10u          ; one sink finger; a quarter unit would raise the sinks' bias noise

* NMOS cascode gate, 2.5 uA
xmpn1  VCN1  PBF   VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; quarter unit
xmpn2  VCN2  PBF   VCN1  VDD  sg13_hv_pmos w=8u   l=2u
xmpn3  VCN3  PBF   VCN2  VDD  sg13_hv_pmos w=8u   l=2u
xmpn4  VCN   PBF   VCN3  VDD  sg13_hv_pmos w=8u   l=2u
xmncd  VCN   VCN   VSS   VSS  sg13_hv_nmos w=1u   l=9u            ; strong-inversion diode sets the fold nodes

* PMOS cascode gate, 2.5 uA
xmnp1  VCP   NCP   VP1   VSS  sg13_hv_nmos w=8u   l=10u           ; four sink fingers in series, a quarter of the diode
xmnp2  VP1   NCP   VP2   VSS  sg13_hv_nmos w=8u   l=10u
xmnp3  VP2   NCP   VP3   VSS  sg13_hv_nmos w=8u   l=10u
xmnp4  VP3   NCP   VSS   VSS  sg13_hv_nmos w=8u   l=10u
xmpcd  VCP   VCP   VDD   VDD  sg13_hv_pmos w=1u   l=5u           ; keeps the mirror load about 0.45 V out of triode

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmtail TAIL  PBF   VDD   VDD  sg13_hv_pmos w=224u l=2u ng=28     ; 280 uA, 28 units
xm1    FOLDA INN   TAIL  TAIL sg13_hv_pmos w=1200u l=0.5u ng=60  ; input device, 140 uA
xm2    FOLDB INP   TAIL  TAIL sg13_hv_pmos w=1200u l=0.5u ng=60  ; reference device

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
xm3    FOLDA NCP   VSS   VSS  sg13_hv_nmos w=128u l=10u ng=16    ; 160 uA, 16 diodes; low gm, large area for low 1/f
xm4    FOLDB NCP   VSS   VSS  sg13_hv_nmos w=128u l=10u ng=16    ; 160 uA
xm5    OUT   VCN   FOLDA VSS  sg13_hv_nmos w=40u  l=1u ng=4      ; 20 uA
xm6    MIRR  VCN   FOLDB VSS  sg13_hv_nmos w=40u  l=1u ng=4      ; 20 uA

* ----------------------------------------------------------------------------
* PMOS cascode mirror load
* ----------------------------------------------------------------------------
xm7    PCA   MIRR  VDD   VDD  sg13_hv_pmos w=16u  l=4u           ; output-side mirror, low gm at 20 uA
xm8    PCB   MIRR  VDD   VDD  sg13_hv_pmos w=16u  l=4u           ; diode-side mirror
xm9    OUT   VCP   PCA   VDD  sg13_hv_pmos w=20u  l=0.5u ng=2    ; output cascode
xm10   MIRR  VCP   PCB   VDD  sg13_hv_pmos w=20u  l=0.5u ng=2    ; low-voltage cascode, diode side

.ends csp_amp
