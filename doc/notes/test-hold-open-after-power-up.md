# TEST hold open after power-up

The first TEST driver set its end-of-ramp flag DET with a PMOS switch from VDD and gated the
15 pA pull-up of DET with a PMOS on DETN. In `test_driver_power` (schematic, `signoff sim
signoff/heiboost.toml test_driver_power --corner tt`, VDD from 0 in 10 us, DRV low) DET rose
with the supply to about half of VDD through the capacitance and leakage of those PMOS
devices, while the 15 pA chain that biases the detector was still far from settled. The DET
buffer read it as high, so the hold stayed open. At 80 us TEST floated at 7 mV and its
resistance to VSS was 380 kohm instead of about 140 ohm.

Fix: DET is held low by a weak long NMOS keeper (w=0.5u l=8u) gated by DETN, so DET latches
low as soon as the supply passes a threshold, and DET is set during the step by an NMOS
follower from DRV. The hold now closes near VDD = 0.7 V, and TEST peaks at 6.2 to 7.4 mV over
the four corners.
