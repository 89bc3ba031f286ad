v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include design/bias.spice"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 280 {}
L 4 100 280 -100 280 {}
L 4 -100 280 -100 0 {}
T {@symname} -90 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IBIAS dir=in}
L 7 -120 20 -100 20 {}
T {IBIAS} -95 14 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=IB_CSP dir=inout}
L 7 100 20 120 20 {}
T {IB_CSP} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=IB_CMP dir=inout}
L 7 100 40 120 40 {}
T {IB_CMP} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=IB_TAC dir=inout}
L 7 100 60 120 60 {}
T {IB_TAC} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=IB_CTL dir=inout}
L 7 100 80 120 80 {}
T {IB_CTL} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=VREF_IN dir=inout}
L 7 100 100 120 100 {}
T {VREF_IN} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=VREF_TAC dir=inout}
L 7 100 120 120 120 {}
T {VREF_TAC} 95 114 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=VTAC_LOW dir=inout}
L 7 100 140 120 140 {}
T {VTAC_LOW} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=VQ_REP dir=inout}
L 7 100 160 120 160 {}
T {VQ_REP} 95 154 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=VB_LPF dir=inout}
L 7 100 180 120 180 {}
T {VB_LPF} 95 174 0 1 0.15 0.15 {}
B 5 117.5 197.5 122.5 202.5 {name=VSW_FB dir=inout}
L 7 100 200 120 200 {}
T {VSW_FB} 95 194 0 1 0.15 0.15 {}
B 5 117.5 217.5 122.5 222.5 {name=VB_FB dir=inout}
L 7 100 220 120 220 {}
T {VB_FB} 95 214 0 1 0.15 0.15 {}
B 5 117.5 237.5 122.5 242.5 {name=VDD dir=inout}
L 7 100 240 120 240 {}
T {VDD} 95 234 0 1 0.15 0.15 {}
B 5 117.5 257.5 122.5 262.5 {name=VSS dir=inout}
L 7 100 260 120 260 {}
T {VSS} 95 254 0 1 0.15 0.15 {}
