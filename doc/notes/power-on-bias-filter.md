# Amplifier unbiased at the end of power-on

With the power-on loop closed, the channel still came out of power-on with CSP_OUT near 0.15 V
and recovered only after about 1 ms. The amplifier's bias gate is filtered by 4 Mohm and 5 pF
(20 us), and it started at VDD, so the tail carried almost no current until well after the
28 us one-shot had ended (startup at tt).

Fix: PON also shorts that filter through a PMOS switch inside the drawn core. The idle state
is reached by 80 us at every corner, with CSP_OUT moving less than 0.2 mV over 80 to 99 us.
