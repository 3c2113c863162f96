v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpf.sch    Passive loop filter with hold switch} -400 -420 0 0 0.3 0.3 {}
T {R1 and C1 set the zero at 2.2 MHz, a fifth of the 10 MHz crossover} -400 -380 0 0 0.2 0.2 {}
T {C2 is C1/20, so the pole sits near 44 MHz} -400 -355 0 0 0.2 0.2 {}
C {ipin.sym} -360 -300 0 0 {name=p1 lab=VSS}
C {iopin.sym} -360 -270 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -360 -240 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -360 -210 0 0 {name=p4 lab=HOLDB}
C {ipin.sym} -360 -180 0 0 {name=p5 lab=VHALF}
C {res.sym} -200 -40 0 0 {name=R1 value=\{2k*res_scale\}}
C {lab_pin.sym} -200 -70 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} -200 -10 0 0 {name=l2 lab=ZERO}
T {Icp*R1 = 0.2 V sets the crossover} -185 -60 0 0 0.15 0.15 {}
C {cap.sym} -200 80 0 0 {name=C1 value=\{36p*cap_scale\}}
C {lab_pin.sym} -200 50 0 0 {name=l3 lab=ZERO}
C {lab_pin.sym} -200 110 0 0 {name=l4 lab=VSS}
T {zero at 1/(2 pi R1 C1)} -185 60 0 0 0.15 0.15 {}
C {cap.sym} -40 80 0 0 {name=C2 value=\{1.8p*cap_scale\}}
C {lab_pin.sym} -40 50 0 0 {name=l5 lab=VCTRL}
C {lab_pin.sym} -40 110 0 0 {name=l6 lab=VSS}
T {C1/20 ripple pole} -25 60 0 0 0.15 0.15 {}
C {cap.sym} 100 80 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 100 50 0 0 {name=l7 lab=ZERO}
C {lab_pin.sym} 100 110 0 0 {name=l8 lab=VSS}
T {wire load} 115 60 0 0 0.15 0.15 {}
C {nfet.sym} 140 -100 0 0 {name=N1 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 160 -130 0 1 {name=l9 lab=VCTRL}
C {lab_pin.sym} 120 -100 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} 160 -70 0 1 {name=l11 lab=VHALF}
C {lab_pin.sym} 160 -100 0 1 {name=l12 lab=VSS}
T {6 fins: about 3 kOhm with the PMOS, settles 38 pF in 64 cycles} 200 -115 0 0 0.15 0.15 {}
C {pfet.sym} 140 -240 0 0 {name=N2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 160 -270 0 1 {name=l13 lab=VHALF}
C {lab_pin.sym} 120 -240 0 0 {name=l14 lab=HOLDB}
C {lab_pin.sym} 160 -210 0 1 {name=l15 lab=VCTRL}
C {lab_pin.sym} 160 -240 0 1 {name=l16 lab=VHALF}
T {matches N1; body on VHALF, as the cell has no supply pin} 200 -255 0 0 0.15 0.15 {}
