* ============================================================================
* shift_down.spice  SAT level shifter from VDD to VDDD
* ============================================================================

.subckt shift_down IN OUT VDDD VSS

* The input inverter is thick oxide on VDDD, so the full 3.3 V swing of IN
* reaches only hv gates and its output never leaves 0 to VDDD.
xmn1  MID   IN    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ; trips near 0.6 V on VDDD
xmp1  MID   IN    VDDD  VDDD  sg13_hv_pmos w=4u   l=0.4u  ; 1.08 V gate drive at ss
xmn2  OUT   MID   VSS   VSS   sg13_lv_nmos w=0.74u l=0.13u ; output inverter, drives the SAT synchroniser flip-flop
xmp2  OUT   MID   VDDD  VDDD  sg13_lv_pmos w=1.12u l=0.13u ; 1.5 times xmn2 for near-equal edges

.ends shift_down
