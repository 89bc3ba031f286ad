* ============================================================================
* shift_up.spice  TEST_DRV level shifter from VDDD to VDD
* ============================================================================

.subckt shift_up IN OUT VDDD VDD VSS

* input and its complement on VDDD
xmn0  INB   IN    VSS   VSS   sg13_lv_nmos w=0.74u l=0.13u ; complement
xmp0  INB   IN    VDDD  VDDD  sg13_lv_pmos w=1.12u l=0.13u ; complement

* cross-coupled latch; with VDDD below the pull-downs' threshold it is not
* driven and can set OUT high for a moment as VDD rises, so VDDD must be up
* before VDD starts (datasheet, section 3)
xmn1  XA    IN    VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ; 1.08 V gate drive, overpowers xmp2
xmn2  XB    INB   VSS   VSS   sg13_hv_nmos w=4u   l=0.45u ; 1.08 V gate drive, overpowers xmp1
xmp1  XA    XB    VDD   VDD   sg13_hv_pmos w=0.5u l=1u    ; weak, long
xmp2  XB    XA    VDD   VDD   sg13_hv_pmos w=0.5u l=1u    ; weak, long

* output buffer
xmn3  OUT   XA    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ; drives DRV of the TEST driver, a few fF of gates
xmp3  OUT   XA    VDD   VDD   sg13_hv_pmos w=2u   l=0.4u  ; twice xmn3 for the hole mobility
xmn4  XDUM  XB    VSS   VSS   sg13_hv_nmos w=1u   l=0.45u ; load matching xmn3
xmp4  XDUM  XB    VDD   VDD   sg13_hv_pmos w=2u   l=0.4u  ; load matching xmp3

.ends shift_up
