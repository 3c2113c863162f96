v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 0 60 120 {}
L 4 -80 20 -60 20 {}
T {VSS} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VCTRL} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {HOLD} -56 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {HOLDB} -56 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {VHALF} -56 94 0 0 0.15 0.15 {}
T {@symname} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {drawn by tools/symbol.py} -60 124 0 0 0.1 0.1 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VCTRL dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=HOLD dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=HOLDB dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=VHALF dir=inout}
