* ============================================================================
* csp_amp.spice  PMOS-input folded-cascode CSP amplifier
* ============================================================================
* INN is the detector side, INP the reference side; OUT falls as INN rises.

.subckt csp_amp INN INP OUT IB VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmpb   IB    IB    VDD   VDD  sg13_hv_pmos w=8u   l=2u           ; 10 uA reference diode
xmpc   NCP   IB    VDD   VDD  sg13_hv_pmos w=2u   l=2u           ; 2.5 uA
xmnb   NCP   NCP   VSS   VSS  sg13_hv_nmos w=1u   l=2u           ; folding-sink diode, 1/60 of a sink
xmpn   VCN   IB    VDD   VDD  sg13_hv_pmos w=2u   l=2u           ; 2.5 uA
xmncd  VCN   VCN   VSS   VSS  sg13_hv_nmos w=1u   l=3u           ; strong-inversion diode puts the fold nodes near 0.3 V
xmnpc  VCP   NCP   VSS   VSS  sg13_hv_nmos w=1u   l=2u           ; 2.5 uA
xmpcd  VCP   VCP   VDD   VDD  sg13_hv_pmos w=1u   l=2u           ; PMOS cascode gate diode

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xmtail TAIL  IB    VDD   VDD  sg13_hv_pmos w=120u l=2u ng=12     ; 150 uA tail, 15 x reference
xm1    FOLDA INN   TAIL  TAIL sg13_hv_pmos w=600u l=1u ng=60    ; input device, gate near a third of the detector capacitance
xm2    FOLDB INP   TAIL  TAIL sg13_hv_pmos w=600u l=1u ng=60    ; reference device

* ----------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ----------------------------------------------------------------------------
xm3    FOLDA NCP   VSS   VSS  sg13_hv_nmos w=70u  l=2u ng=7      ; 175 uA, above the tail so a fold node never lifts the tail
xm4    FOLDB NCP   VSS   VSS  sg13_hv_nmos w=70u  l=2u ng=7      ; 175 uA
xm5    OUT   VCN   FOLDA VSS  sg13_hv_nmos w=40u  l=0.5u ng=4    ; 100 uA, wide for a low floor
xm6    MIRR  VCN   FOLDB VSS  sg13_hv_nmos w=40u  l=0.5u ng=4    ; 100 uA

* ----------------------------------------------------------------------------
* PMOS cascode mirror load
* ----------------------------------------------------------------------------
xm7    PCA   MIRR  VDD   VDD  sg13_hv_pmos w=80u  l=2u ng=8      ; output-side mirror device
xm8    PCB   MIRR  VDD   VDD  sg13_hv_pmos w=80u  l=2u ng=8      ; diode-side mirror device
xm9    OUT   VCP   PCA   VDD  sg13_hv_pmos w=40u  l=0.5u ng=4    ; output cascode
xm10   MIRR  VCP   PCB   VDD  sg13_hv_pmos w=40u  l=0.5u ng=4    ; low-voltage cascode diode side

.ends csp_amp
