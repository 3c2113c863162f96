v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch    CMOS clock output buffer into 20 fF} -400 -420 0 0 0.3 0.3 {}
T {Three inverters tapered by about four. The first matches tapbuf so that the ring taps are equally loaded.} -400 -380 0 0 0.2 0.2 {}
C {iopin.sym} -360 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -180 0 0 {name=p3 lab=IN}
C {opin.sym} -360 -150 0 0 {name=p4 lab=OUT}
C {pfet.sym} 0 -80 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -110 0 1 {name=l1 lab=M1}
C {lab_pin.sym} -20 -80 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 lab=VDD}
T {1 fin: same ring tap load as tapbuf} 60 -95 0 0 0.15 0.15 {}
C {nfet.sym} 0 80 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 50 0 1 {name=l5 lab=M1}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 1 {name=l8 lab=VSS}
T {1 fin: as NP1} 60 65 0 0 0.15 0.15 {}
C {pfet.sym} 400 -80 0 0 {name=NP2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -110 0 1 {name=l9 lab=M2}
C {lab_pin.sym} 380 -80 0 0 {name=l10 lab=M1}
C {lab_pin.sym} 420 -50 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -80 0 1 {name=l12 lab=VDD}
T {4 fins: taper of four} 460 -95 0 0 0.15 0.15 {}
C {nfet.sym} 400 80 0 0 {name=NN2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 50 0 1 {name=l13 lab=M2}
C {lab_pin.sym} 380 80 0 0 {name=l14 lab=M1}
C {lab_pin.sym} 420 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 80 0 1 {name=l16 lab=VSS}
T {3 fins: taper of four} 460 65 0 0 0.15 0.15 {}
C {pfet.sym} 800 -80 0 0 {name=NP3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 -110 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 780 -80 0 0 {name=l18 lab=M2}
C {lab_pin.sym} 820 -50 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -80 0 1 {name=l20 lab=VDD}
T {16 fins: 20 ps edge (20 to 80%) into 20 fF} 860 -95 0 0 0.15 0.15 {}
C {nfet.sym} 800 80 0 0 {name=NN3 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 820 50 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 780 80 0 0 {name=l22 lab=M2}
C {lab_pin.sym} 820 110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l24 lab=VSS}
T {12 fins: as NP3} 860 65 0 0 0.15 0.15 {}
C {cap.sym} 1200 80 0 0 {name=CM1 value=\{wire_cap\}}
C {lab_pin.sym} 1200 50 0 0 {name=l25 lab=M1}
C {lab_pin.sym} 1200 110 0 0 {name=l26 lab=VSS}
T {wire load} 1215 60 0 0 0.15 0.15 {}
C {cap.sym} 1350 80 0 0 {name=CM2 value=\{wire_cap\}}
C {lab_pin.sym} 1350 50 0 0 {name=l27 lab=M2}
C {lab_pin.sym} 1350 110 0 0 {name=l28 lab=VSS}
T {wire load} 1365 60 0 0 0.15 0.15 {}
