v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include design/ctrl.spice"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 0 {}
T {@symname} -90 -30 0 0 0.3 0.3 {}
T {@name} 60 -30 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SAT dir=in}
L 7 -120 20 -100 20 {}
T {SAT} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CLAMP dir=in}
L 7 -120 40 -100 40 {}
T {CLAMP} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=DRIFT dir=in}
L 7 -120 60 -100 60 {}
T {DRIFT} -95 54 0 0 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=RST dir=inout}
L 7 100 20 120 20 {}
T {RST} 95 14 0 1 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=HOLD dir=inout}
L 7 100 40 120 40 {}
T {HOLD} 95 34 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=XFER dir=inout}
L 7 100 60 120 60 {}
T {XFER} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=TAC_RST dir=inout}
L 7 100 80 120 80 {}
T {TAC_RST} 95 74 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=FT_VALID dir=inout}
L 7 100 100 120 100 {}
T {FT_VALID} 95 94 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=PILEUP dir=inout}
L 7 100 120 120 120 {}
T {PILEUP} 95 114 0 1 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=IB_CTL dir=in}
L 7 -120 80 -100 80 {}
T {IB_CTL} -95 74 0 0 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=VDD dir=inout}
L 7 100 140 120 140 {}
T {VDD} 95 134 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=VSS dir=inout}
L 7 100 160 120 160 {}
T {VSS} 95 154 0 1 0.15 0.15 {}
