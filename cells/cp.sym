v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 0 60 360 {}
L 4 -80 20 -60 20 {}
T {VDD} -56 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {VSS} -56 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
T {UP} -56 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
T {UPB} -56 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
T {DN} -56 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
T {DNB} -56 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
T {PUMPEN} -56 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
T {T0} -56 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
T {T1} -56 174 0 0 0.15 0.15 {}
L 4 -80 200 -60 200 {}
T {T2} -56 194 0 0 0.15 0.15 {}
L 4 -80 220 -60 220 {}
T {T3} -56 214 0 0 0.15 0.15 {}
L 4 -80 240 -60 240 {}
T {T4} -56 234 0 0 0.15 0.15 {}
L 4 -80 260 -60 260 {}
T {T5} -56 254 0 0 0.15 0.15 {}
L 4 -80 280 -60 280 {}
T {NBIAS} -56 274 0 0 0.15 0.15 {}
L 4 -80 300 -60 300 {}
T {NCAS} -56 294 0 0 0.15 0.15 {}
L 4 -80 320 -60 320 {}
T {PBIAS} -56 314 0 0 0.15 0.15 {}
L 4 -80 340 -60 340 {}
T {PCAS} -56 334 0 0 0.15 0.15 {}
L 4 80 20 60 20 {}
T {OUT} 56 14 0 1 0.15 0.15 {}
T {@symname} 0 -16 0 0 0.2 0.2 {hcenter=true}
T {drawn by tools/symbol.py} -60 364 0 0 0.1 0.1 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=UP dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=UPB dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=DN dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=DNB dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=PUMPEN dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=T0 dir=in}
B 5 -82.5 177.5 -77.5 182.5 {name=T1 dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=T2 dir=in}
B 5 -82.5 217.5 -77.5 222.5 {name=T3 dir=in}
B 5 -82.5 237.5 -77.5 242.5 {name=T4 dir=in}
B 5 -82.5 257.5 -77.5 262.5 {name=T5 dir=in}
B 5 -82.5 277.5 -77.5 282.5 {name=NBIAS dir=inout}
B 5 -82.5 297.5 -77.5 302.5 {name=NCAS dir=inout}
B 5 -82.5 317.5 -77.5 322.5 {name=PBIAS dir=inout}
B 5 -82.5 337.5 -77.5 342.5 {name=PCAS dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
