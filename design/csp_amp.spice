* ============================================================================
* csp_amp.spice  PMOS-input folded-cascode CSP amplifier
* ============================================================================
* INN is the detector side, INP the reference side; OUT falls as INN rises.

.subckt csp_amp INN INP OUT IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb   IB    IB    VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; 10 uA reference diode
xrpb   IB    PBF   VDD   rhigh w=0.5u l=368u                ; 1 Mohm, with xcpb a 30 kHz low-pass for the bias noise
xcpb   PBF   VDD         cap_cmim w=58u l=58u           ; 5 pF
xmpc   NCP   PBF   VDD   VDD  sg13_hv_pmos w=2u   l=2u           ; 2.5 uA
xmnb   NCP   NCP   VSS   VSS  sg13_hv_nmos w=2u   l=9.3u         ; folding-sink diode, 1/70 of a sink
xmpn   VCN   PBF   VDD   VDD  sg13_hv_pmos w=2u   l=2u           ; 2.5 uA
xmncd  VCN   VCN   VSS   VSS  sg13_hv_nmos w=1u   l=9u           ; strong-inversion diode puts the fold nodes near 0.45 V
xmnpc  VCP   NCP   VSS   VSS  sg13_hv_nmos w=2u   l=9.3u         ; 2.5 uA
xmpcd  VCP   VCP   VDD   VDD  sg13_hv_pmos w=1u   l=2u           ; PMOS cascode gate diode

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmtail TAIL  PBF   VDD   VDD  sg13_hv_pmos w=120u l=2u ng=12     ; 150 uA tail, 15 x reference
xm1    FOLDA INN   TAIL  TAIL sg13_hv_pmos w=600u l=1u ng=60    ; input device, gate near a third of the detector capacitance
xm2    FOLDB INP   TAIL  TAIL sg13_hv_pmos w=600u l=1u ng=60    ; reference device

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
xm3    FOLDA NCP   VSS   VSS  sg13_hv_nmos w=60u  l=4u ng=6      ; 175 uA, above the tail; low W/L for low gm, large area for low 1/f
xm4    FOLDB NCP   VSS   VSS  sg13_hv_nmos w=60u  l=4u ng=6      ; 175 uA
xm5    OUT   VCN   FOLDA VSS  sg13_hv_nmos w=80u  l=1u ng=8      ; 100 uA, wide for a low floor, long for low 1/f
xm6    MIRR  VCN   FOLDB VSS  sg13_hv_nmos w=80u  l=1u ng=8      ; 100 uA

* ----------------------------------------------------------------------------
* PMOS cascode mirror load
* ----------------------------------------------------------------------------
xm7    PCA   MIRR  VDD   VDD  sg13_hv_pmos w=160u l=4u ng=16     ; output-side mirror, large area for low 1/f noise
xm8    PCB   MIRR  VDD   VDD  sg13_hv_pmos w=160u l=4u ng=16     ; diode-side mirror
xm9    OUT   VCP   PCA   VDD  sg13_hv_pmos w=40u  l=0.5u ng=4    ; output cascode
xm10   MIRR  VCP   PCB   VDD  sg13_hv_pmos w=40u  l=0.5u ng=4    ; low-voltage cascode diode side

.ends csp_amp
