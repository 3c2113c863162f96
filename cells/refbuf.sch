v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {refbuf.sch    Reference receiver, two inverters} -400 -520 0 0 0.3 0.3 {}
T {OUT drives pfd REF, arbiter REF and REFCLK, about 3 fF in all} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=IN}
C {opin.sym} -560 -210 0 0 {name=p4 lab=OUT}
C {nfet.sym} 0 -300 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=MID}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {2 fins: 1 fF gate load on the 1 kOhm source} -20 -258 0 0 0.15 0.15 {}
C {pfet.sym} 0 -140 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VDD}
T {2 fins: matches NN1 for a centred threshold} -20 -98 0 0 0.15 0.15 {}
C {nfet.sym} 0 20 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
T {4 fins: 3 fF load with a 12 ps edge} -20 62 0 0 0.15 0.15 {}
C {pfet.sym} 0 180 0 0 {name=NP2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VDD}
T {4 fins: matches NN2 so both edges are alike} -20 222 0 0 0.15 0.15 {}
C {cap.sym} 460 -300 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 460 -330 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 460 -270 0 0 {name=l18 lab=VSS}
T {wire load} 475 -320 0 0 0.15 0.15 {}
