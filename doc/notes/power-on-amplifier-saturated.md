# Power-on with IN held on a bias replica

The first power-on one-shot held IN on a replica of VREF_IN about 45 mV high, so that the
CSP output would sit at its floor and the first reset after power-on would remove the
surplus charge with the sinks. The amplifier was driven far into saturation for the whole
one-shot. When the reset started, the amplifier took several microseconds to recover while
the sink went on removing charge, so IN fell 0.57 V below VREF_IN and the CSP output then sat
at the upper rail, to be restored by the feedback resistor over milliseconds (startup at tt).

Fix: the power-on switch in the CSP's level above ties IN to the level-shift output LS, which
closes the DC loop with a few kilohms. IN settles on VREF_IN and OUT on V_Q within
microseconds, the amplifier never saturates, and no reset follows the one-shot.
