v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include design/csp_amp.spice
.include design/sinks.spice
.include design/csp_core.spice"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 0 {}
T {@symname} -90 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=IN dir=in}
L 7 -120 20 -100 20 {}
T {IN} -95 14 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=OUT dir=inout}
L 7 100 20 120 20 {}
T {OUT} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=ISINK_TAC dir=inout}
L 7 100 40 120 40 {}
T {ISINK_TAC} 95 34 0 1 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=RST dir=in}
L 7 -120 40 -100 40 {}
T {RST} -95 34 0 0 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=CLAMP dir=inout}
L 7 100 60 120 60 {}
T {CLAMP} 95 54 0 1 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREF_IN dir=in}
L 7 -120 60 -100 60 {}
T {VREF_IN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VSW_FB dir=in}
L 7 -120 80 -100 80 {}
T {VSW_FB} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VB_FB dir=in}
L 7 -120 100 -100 100 {}
T {VB_FB} -95 94 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IB_CSP dir=in}
L 7 -120 120 -100 120 {}
T {IB_CSP} -95 114 0 0 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 7 100 80 120 80 {}
T {VDD} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 7 100 100 120 100 {}
T {VSS} 95 94 0 1 0.15 0.15 {}
