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
T {VDD} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VSS} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {REF} -56 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {FB} -56 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {LONG} -56 94 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
T {UP} 56 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
T {UPB} 56 34 0 1 0.15 0.15 {}
L 4 80 60 60 60 {}
T {DN} 56 54 0 1 0.15 0.15 {}
L 4 80 80 60 80 {}
T {DNB} 56 74 0 1 0.15 0.15 {}
T {@symname} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {drawn by tools/symbol.py} -60 124 0 0 0.1 0.1 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=REF dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=FB dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=LONG dir=in}
B 5 77.5 17.5 82.5 22.5 {name=UP dir=out}
B 5 77.5 37.5 82.5 42.5 {name=UPB dir=out}
B 5 77.5 57.5 82.5 62.5 {name=DN dir=out}
B 5 77.5 77.5 82.5 82.5 {name=DNB dir=out}
