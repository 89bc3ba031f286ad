# overrange_in_max, attempt 2

Figure before: 5.17 to 5.30 V on IN at 40 pC (attempt 1).

Change: the clamp NMOS was made four times wider (320 um in 32 fingers), to steepen its
knee above the 3.8 V onset.

Result: 4.92 V at tt (overrange on the schematic), from 5.11 V with the present channel. It
falls short for the reason of attempt 1. The clamp must stay below about 1 nA at the 3.45 to
3.7 V that IN reaches in range (10 fC over a 10 us reset), and carry about 2 mA within 0.3 V
of that, six to seven decades. A MOS device gives at best one decade for 60 to 80 mV in weak
inversion, so the knee needs about 0.5 V at 27 C and more at 85 C, and a wider device only
moves the curve. The change was not kept. A lower in-range peak (more input capacitance,
which costs ENC) is the remaining lever.
