v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include design/tac.spice"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 0 {}
T {@symname} -90 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SUM dir=in}
L 7 -120 20 -100 20 {}
T {SUM} -95 14 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=TAC_OUT dir=inout}
L 7 100 20 120 20 {}
T {TAC_OUT} 95 14 0 1 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=TAC_RST dir=in}
L 7 -120 40 -100 40 {}
T {TAC_RST} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREF_TAC dir=in}
L 7 -120 60 -100 60 {}
T {VREF_TAC} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VTAC_LOW dir=in}
L 7 -120 80 -100 80 {}
T {VTAC_LOW} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=IB_TAC dir=in}
L 7 -120 100 -100 100 {}
T {IB_TAC} -95 94 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
L 7 100 40 120 40 {}
T {VDD} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 7 100 60 120 60 {}
T {VSS} 95 54 0 1 0.15 0.15 {}
