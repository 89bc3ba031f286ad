# Twin sinks in triode at twice the current

With both sink references doubled and the cascode gate SCAS left at its 2 µA level, the sink
units sat below their saturation voltage at every corner (V_DS 0.31 V against V_DSsat 0.34 V at
tt, 0.29 against 0.32 V at ss_cold, 0.29 against 0.31 V at ff_cold). The input sink's current
then followed IN through its cascode and changed by 0.22 to 0.25 % between 1 and 2 V on IN,
against 0.02 % in the default mode, which bends the transfer curve.

Fix: FAST also adds half a unit (two units in series) to the SCAS bias, which lifts the cascode
gate by about 0.11 V. The sinks then keep 50 to 60 mV above V_DSsat and the input sink's current
moves by 0.02 to 0.03 % between 1 and 2 V on IN. A whole unit would leave the TAC sink's cascode
without headroom at ff_cold, where SUM sits at 0.52 V.
