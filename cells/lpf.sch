v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch    Passive loop filter with hold switches} -400 -420 0 0 0.3 0.3 {}
T {R1 and C1 set the zero at 2.9 MHz, under a third of the 10 MHz crossover} -400 -380 0 0 0.2 0.2 {}
T {C2 is C1/60, so the ripple pole sits near 180 MHz, under the 250 MHz reference} -400 -355 0 0 0.2 0.2 {}
T {HOLD ties both filter nodes to VHALF, so C1 never charges through R1} -400 -330 0 0 0.2 0.2 {}
T {Hold settling 128 REFCLK cycles: over 6 time constants at ss for C1 up to 30 pF} -400 -305 0 0 0.2 0.2 {}
C {ipin.sym} -360 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -360 -270 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -360 -240 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -360 -210 0 0 {name=p4 lab=HOLDB}
C {ipin.sym} -360 -180 0 0 {name=p5 lab=VHALF}
C {res.sym} -200 -40 0 0 {name=R1 value=\{2k*res_scale\}}
C {lab_pin.sym} -200 -70 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} -200 -10 0 0 {name=l2 lab=ZERO}
T {Icp*R1 = 0.2 V sets the crossover} -185 -60 0 0 0.15 0.15 {}
C {cap.sym} -200 80 0 0 {name=C1 value=\{27p*cap_scale\}}
C {lab_pin.sym} -200 50 0 0 {name=l3 lab=ZERO}
C {lab_pin.sym} -200 110 0 0 {name=l4 lab=VSS}
T {27 pF holds 50 degrees at ss 125 C passives 0.8, and more would lengthen the ss tail} -185 60 0 0 0.15 0.15 {}
C {cap.sym} -40 80 0 0 {name=C2 value=\{0.45p*cap_scale\}}
C {lab_pin.sym} -40 50 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} -40 110 0 0 {name=l6 lab=VSS}
T {C1/60: less lag from the ripple pole at the slow hot crossing} -25 60 0 0 0.15 0.15 {}
C {cap.sym} 100 80 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 100 50 0 0 {name=l7 lab=ZERO}
C {lab_pin.sym} 100 110 0 0 {name=l8 lab=VSS}
T {wire load} 115 60 0 0 0.15 0.15 {}
C {nfet.sym} 140 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 160 -130 0 1 {name=l9 lab=VCTRL}
C {lab_pin.sym} 120 -100 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} 160 -70 0 1 {name=l11 lab=VHALF}
C {lab_pin.sym} 160 -100 0 1 {name=l12 lab=VSS}
T {4 fins: about 3 kOhm at ss, settles C2 in 10 ns, then VCTRL follows ZERO} 200 -115 0 0 0.15 0.15 {}
C {pfet.sym} 140 -240 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 160 -270 0 1 {name=l13 lab=VHALF}
C {lab_pin.sym} 120 -240 0 0 {name=l14 lab=HOLDB}
C {lab_pin.sym} 160 -210 0 1 {name=l15 lab=VCTRL}
C {lab_pin.sym} 160 -240 0 1 {name=l16 lab=VHALF}
T {as N1, body on VHALF because the cell has no supply pin} 200 -255 0 0 0.15 0.15 {}
C {nfet.sym} 600 -100 0 0 {name=N3 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=ZERO}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=HOLD}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=VHALF}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=VSS}
T {32 fins: about 350 Ohm at ss, a fifth of the VHALF source, which sets the 73 ns} 660 -115 0 0 0.15 0.15 {}
C {pfet.sym} 600 -240 0 0 {name=N4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 620 -270 0 1 {name=l21 lab=VHALF}
C {lab_pin.sym} 580 -240 0 0 {name=l22 lab=HOLDB}
C {lab_pin.sym} 620 -210 0 1 {name=l23 lab=ZERO}
C {lab_pin.sym} 620 -240 0 1 {name=l24 lab=VHALF}
T {as N3, body on VHALF keeps its junctions within 0.1 V of zero bias} 660 -255 0 0 0.15 0.15 {}
