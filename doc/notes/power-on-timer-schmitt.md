# Power-on timer stopped the transient

The first power-on timer sensed its 2.4 pF ramp with a Schmitt trigger. The startup run
stopped with "timestep too small" at the moment the Schmitt trigger began to switch, with the
project's simulator options and with a larger iteration limit, a larger charge tolerance or
KLU. Only trapezoidal integration went through. With an ideal capacitor in place of the
cap_cmim, or with a plain inverter in place of the Schmitt trigger, the run went through.

Fix: the ramp is sensed by a long-channel inverter followed by two gates, as in the other
timers of ctrl, and the capacitor is 4 pF for about 28 us at tt (25 to 31 us over the
corners).
