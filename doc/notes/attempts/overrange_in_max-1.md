# overrange_in_max, attempt 1

Figure before: 6.6 V on IN at 40 pC. The clamp current returned through an NMOS sense diode
of W/L = 4 in series with the follower, which ate the follower's headroom.

Change: the follower PMOS (400 um) drains straight to VSS, a 1/100 copy feeds the sense
diode, the clamp NMOS is 80 um wide, and its reference is 0.15 V higher.

Result: 5.17 to 5.30 V at the four corners (full sign-off run). It fell short because a
40 pC event in 10 ns needs about 2 mA from the clamp, while the same clamp must stay below
about 1 nA at the 3.6 to 3.7 V that a 20.56 pC event reaches. That is six to seven decades of
current within 0.4 V, steeper than a MOS diode with the body effect of a 2.8 V source gives
(its measured knee spans about 1 V from 1 uA to 1.3 mA). A clamp switched by a detector, or
more input capacitance to lower the in-range peak, are the candidates.
