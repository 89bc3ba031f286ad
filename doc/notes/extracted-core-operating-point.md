# Channel operating point lost on the extracted core

With the drawn core in the channel, ngspice found no operating point in two cases where the
schematic converged at once. At ss_hot the gmin and source stepping failed in `channel`,
`csp_loop` and `noise`, and the transient start left VREF_IN near 0 V (the ENC read 3346 e).
Swapping netlist parts showed two causes. Magic writes each finger as a device of its own,
so the input pair became 120 devices, and the 60 on the reference node VREF_IN, fed through
its 3.5 Gohm filter, stopped the stepping. Magic also gave the rhigh filter units the
substrate as body, where the schematic has VDD, and with that body `channel` failed at tt.

Fix: the rhigh units lie in an n-well tied to VDD, so the extraction gives them the
schematic's body. `make layout` merges the fingers of each extracted device back into one
device with ng fingers and the schematic's name (`layout/merge_fingers.py`), and both
configurations simulate that netlist as the cell's `extracted`. Every capacitor of Magic's
extraction is kept. `channel`, `csp_loop` and `noise` then converge at the four corners.
