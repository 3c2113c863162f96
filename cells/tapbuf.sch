v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf.sch    Ring tap buffer, two inverters} -400 -420 0 0 0.3 0.3 {}
T {The first inverter is the same as the first stage of outbuf, so the three ring taps see equal loads.} -400 -380 0 0 0.2 0.2 {}
C {iopin.sym} -360 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -180 0 0 {name=p3 lab=IN}
C {opin.sym} -360 -150 0 0 {name=p4 lab=OUT}
C {pfet.sym} 0 -80 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=MID}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDD}
T {1 fin: light load on the ring tap} 60 -95 0 0 0.15 0.15 {}
C {nfet.sym} 0 80 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
T {1 fin: as NP1} 60 65 0 0 0.15 0.15 {}
C {pfet.sym} 400 -80 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -110 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 -80 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 420 -50 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -80 0 1 {name=l12 lab=VDD}
T {2 fins: sharp edges into the prescaler clock} 460 -95 0 0 0.15 0.15 {}
C {nfet.sym} 400 80 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 50 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 80 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 420 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l16 lab=VSS}
T {2 fins: as NP2} 460 65 0 0 0.15 0.15 {}
C {cap.sym} 800 80 0 0 {name=CMID value=\{wire_cap\}}
C {lab_pin.sym} 800 50 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 800 110 0 0 {name=l18 lab=VSS}
T {wire load} 815 60 0 0 0.15 0.15 {}
