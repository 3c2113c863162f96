v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 0 60 200 {}
L 4 -80 20 -60 20 {}
T {VDD} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VSS} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {SN} -56 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {SP} -56 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {B0} -56 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {B1} -56 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
T {B2} -56 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
T {B3} -56 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
T {B4} -56 174 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
T {P1} 56 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
T {P2} 56 34 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
T {P3} 56 54 0 1 0.15 0.15 {}
T {@symname} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {drawn by tools/symbol.py} -60 204 0 0 0.1 0.1 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=SN dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=SP dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=B0 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=B1 dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=B2 dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=B3 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=B4 dir=in}
B 5 77.5 17.5 82.5 22.5 {name=P1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=P2 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=P3 dir=out}
