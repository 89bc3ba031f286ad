# overrange_in_max, attempt 3

Figure before: 5.10 to 5.26 V on IN at 40 pC (full sign-off run, schematic with the
extracted core).

Analysis: the in-range peak of IN is not held for a whole reset. At 20.56 pC IN jumps by
about 2.8 V (to 3.43 V at tt) and then falls at 2 uA over about 6.6 pF, some 0.3 V/us, so
a clamp conducts only for a fraction of a microsecond near the peak and may carry tens of
nA there within the 10 fC budget. Measured at tt with `csp_lost`, lowering the clamp's
reference by 0.3 V changed the charge lost at 20 pC by less than 0.1 fC: the 2.4 fC lost
there goes by other paths. The peak of IN at 40 pC is set by three drops in series at 2 to
4 mA: the clamp NMOS's own overdrive with its body effect, the rise of its source node CLK
(0.70 V at tt: the PMOS follower holds CLK only within its own overdrive), and the onset
voltage. Lowering the in-range peak with more input capacitance lets the onset come down.

Change tried (outside the product, one copy of the project): 1.5 pF cap_cmim on IN, the
clamp reference 0.6 V lower, the clamp NMOS eight times wider (640 um) and the CLK follower
four times wider (1,600 um), each step measured with the overrange sequence cut at 2.3 us
(tt: 5.17 V as built; 4.55 V with the capacitance and the lower reference; 4.38 V with a
four times wider clamp; 4.03 V with all four). A follower in its own well was worse (CLK
rose further, the body effect had been helping it).

Result (signoff sim one run a corner, schematic with the extracted core): IN at 40 pC
4.03 V at tt and 4.19 V at ss_cold, against 4 V. The charge lost stayed in budget
(1.0 fC at tt, 2.2 fC at ss_hot and 5.6 fC at ss_cold at 20 pC, with the in-range peak at
2.8 to 2.9 V), and the overrange flags and recovery rows held. The ENC rose from 122 to
166 e at tt and from 138 to 191 e at ss_hot, because the capacitance on IN went up by about
a third; that gives up the specification's 150 e stretch and the design's 130 e aim to come
within 0.2 V of a limit that it still misses. The change was not kept, and the row stays
open with the built figure. Closing it needs a clamp that is not a MOS diode on a follower
node, for example an overrange detector that switches a low-impedance path onto IN within
a few nanoseconds, or an input capacitance that the noise budget can carry.
