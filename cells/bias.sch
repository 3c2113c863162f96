v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    Pump biases, oscillator reference and hold voltage} -400 -520 0 0 0.3 0.3 {}
T {VDD/2 across a resistor of the filter's kind sets NBIAS, the pump sets its own PBIAS} -400 -480 0 0 0.2 0.2 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -240 0 0 {name=p3 lab=PDN}
C {iopin.sym} -360 -210 0 0 {name=p4 lab=NBIAS}
C {iopin.sym} -360 -180 0 0 {name=p5 lab=NCAS}
C {iopin.sym} -360 -150 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -360 -120 0 0 {name=p7 lab=PCAS}
C {iopin.sym} -360 -90 0 0 {name=p8 lab=RBIAS}
C {iopin.sym} -360 -60 0 0 {name=p9 lab=VHALF}
C {pfet.sym} 100 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=PDNB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PDN}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {2 fins: static control} 190 -15 0 0 0.15 0.15 {}
C {nfet.sym} 560 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=PDNB}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=PDN}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {2 fins: static control} 650 -15 0 0 0.15 0.15 {}
C {pfet.sym} 1020 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=NC}
C {lab_pin.sym} 1000 0 0 0 {name=l10 lab=NC}
C {lab_pin.sym} 1040 30 0 1 {name=l11 lab=NPS}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=VDD}
T {amplifier load diode near the copies' density} 1110 -15 0 0 0.15 0.15 {}
C {pfet.sym} 1480 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=NPG}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=NC}
C {lab_pin.sym} 1500 30 0 1 {name=l15 lab=NPS}
C {lab_pin.sym} 1500 0 0 1 {name=l16 lab=VDD}
T {load mirror drives the copies' gate directly} 1570 -15 0 0 0.15 0.15 {}
C {res.sym} 1940 0 0 0 {name=R1 value=\{25k*res_scale\}}
C {lab_pin.sym} 1940 -30 0 0 {name=l17 lab=NA}
C {lab_pin.sym} 1940 30 0 0 {name=l18 lab=VSS}
T {VDD/2 over R sets Icp, so Icp*R1 moves only with VDD} 2030 -15 0 0 0.15 0.15 {}
C {nfet.sym} 2400 0 0 0 {name=N5 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 lab=NC}
C {lab_pin.sym} 2380 0 0 0 {name=l20 lab=NA}
C {lab_pin.sym} 2420 30 0 1 {name=l21 lab=NTL}
C {lab_pin.sym} 2420 0 0 1 {name=l22 lab=VSS}
T {slvt input pair at low density for inputs near 0.35 V} 2490 -15 0 0 0.15 0.15 {}
C {nfet.sym} 100 200 0 0 {name=N6 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 120 170 0 1 {name=l23 lab=NPG}
C {lab_pin.sym} 80 200 0 0 {name=l24 lab=NDIV}
C {lab_pin.sym} 120 230 0 1 {name=l25 lab=NTL}
C {lab_pin.sym} 120 200 0 1 {name=l26 lab=VSS}
T {second input, on the divider} 190 185 0 0 0.15 0.15 {}
C {pfet.sym} 1480 200 0 0 {name=N9 model=pmos_rvt l=20n nfin=10}
C {lab_pin.sym} 1500 170 0 1 {name=l35 lab=NPS}
C {lab_pin.sym} 1460 200 0 0 {name=l36 lab=PDN}
C {lab_pin.sym} 1500 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1500 200 0 1 {name=l38 lab=VDD}
T {power-down cut of both copies and the amplifier load} 1570 185 0 0 0.15 0.15 {}
C {pfet.sym} 2400 200 0 0 {name=N11 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2420 170 0 1 {name=l43 lab=NPM}
C {lab_pin.sym} 2380 200 0 0 {name=l44 lab=NPG}
C {lab_pin.sym} 2420 230 0 1 {name=l45 lab=NPS}
C {lab_pin.sym} 2420 200 0 1 {name=l46 lab=VDD}
T {copy into the reference resistor} 2490 185 0 0 0.15 0.15 {}
C {pfet.sym} 100 400 0 0 {name=N12 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 120 370 0 1 {name=l47 lab=NA}
C {lab_pin.sym} 80 400 0 0 {name=l48 lab=PCAS}
C {lab_pin.sym} 120 430 0 1 {name=l49 lab=NPM}
C {lab_pin.sym} 120 400 0 1 {name=l50 lab=VDD}
T {its cascode; NA sits near NBIAS, so both copies see alike drains} 190 385 0 0 0.15 0.15 {}
C {pfet.sym} 560 400 0 0 {name=N13 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 580 370 0 1 {name=l51 lab=NPN}
C {lab_pin.sym} 540 400 0 0 {name=l52 lab=NPG}
C {lab_pin.sym} 580 430 0 1 {name=l53 lab=NPS}
C {lab_pin.sym} 580 400 0 1 {name=l54 lab=VDD}
T {copy of the reference current feeds the NBIAS leg} 650 385 0 0 0.15 0.15 {}
C {pfet.sym} 1020 400 0 0 {name=N29 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1040 370 0 1 {name=l55 lab=NBIAS}
C {lab_pin.sym} 1000 400 0 0 {name=l56 lab=PCAS}
C {lab_pin.sym} 1040 430 0 1 {name=l57 lab=NPN}
C {lab_pin.sym} 1040 400 0 1 {name=l58 lab=VDD}
T {its cascode, drain near NA} 1110 385 0 0 0.15 0.15 {}
C {nfet.sym} 1480 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1500 370 0 1 {name=l59 lab=NBIAS}
C {lab_pin.sym} 1460 400 0 0 {name=l60 lab=NCAS}
C {lab_pin.sym} 1500 430 0 1 {name=l61 lab=NNM}
C {lab_pin.sym} 1500 400 0 1 {name=l62 lab=VSS}
T {3 fins: 1/8 of the DN cascode} 1570 385 0 0 0.15 0.15 {}
C {nfet.sym} 1940 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1960 370 0 1 {name=l63 lab=NNM}
C {lab_pin.sym} 1920 400 0 0 {name=l64 lab=NBIAS}
C {lab_pin.sym} 1960 430 0 1 {name=l65 lab=NNS}
C {lab_pin.sym} 1960 400 0 1 {name=l66 lab=VSS}
T {3 fins: about 14 uA at the DN source's density} 2030 385 0 0 0.15 0.15 {}
C {nfet.sym} 2400 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 370 0 1 {name=l67 lab=NNS}
C {lab_pin.sym} 2380 400 0 0 {name=l68 lab=PDNB}
C {lab_pin.sym} 2420 430 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l70 lab=VSS}
T {4 fins: replica of the DN switch, also the power-down cut} 2490 385 0 0 0.15 0.15 {}
C {pfet.sym} 100 600 0 0 {name=N17 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 120 570 0 1 {name=l71 lab=PCAS}
C {lab_pin.sym} 80 600 0 0 {name=l72 lab=PCAS}
C {lab_pin.sym} 120 630 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 120 600 0 1 {name=l74 lab=VDD}
T {1 fin, 40n: weak diode, PCAS about 0.52 V below VDD} 190 585 0 0 0.15 0.15 {}
C {nfet.sym} 560 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 570 0 1 {name=l75 lab=PCAS}
C {lab_pin.sym} 540 600 0 0 {name=l76 lab=NBIAS}
C {lab_pin.sym} 580 630 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l78 lab=VSS}
T {at NBIAS: about 13 uA into the PCAS diode} 650 585 0 0 0.15 0.15 {}
C {nfet.sym} 1020 600 0 0 {name=N19 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1040 570 0 1 {name=l79 lab=NCAS}
C {lab_pin.sym} 1000 600 0 0 {name=l80 lab=NCAS}
C {lab_pin.sym} 1040 630 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1040 600 0 1 {name=l82 lab=VSS}
T {1 fin, 40n: weak diode, NCAS about 0.5 V} 1110 585 0 0 0.15 0.15 {}
C {pfet.sym} 1480 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1500 570 0 1 {name=l83 lab=NCAS}
C {lab_pin.sym} 1460 600 0 0 {name=l84 lab=NPG}
C {lab_pin.sym} 1500 630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1500 600 0 1 {name=l86 lab=VDD}
T {at the reference gate: about 13 uA into the NCAS diode} 1570 585 0 0 0.15 0.15 {}
C {pfet.sym} 1940 600 0 0 {name=N21 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1960 570 0 1 {name=l87 lab=PBIAS}
C {lab_pin.sym} 1920 600 0 0 {name=l88 lab=PDNB}
C {lab_pin.sym} 1960 630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1960 600 0 1 {name=l90 lab=VDD}
T {power-down clamp} 2030 585 0 0 0.15 0.15 {}
C {pfet.sym} 2400 600 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 570 0 1 {name=l91 lab=PCAS}
C {lab_pin.sym} 2380 600 0 0 {name=l92 lab=PDNB}
C {lab_pin.sym} 2420 630 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2420 600 0 1 {name=l94 lab=VDD}
T {power-down clamp} 2490 585 0 0 0.15 0.15 {}
C {nfet.sym} 100 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 770 0 1 {name=l95 lab=NBIAS}
C {lab_pin.sym} 80 800 0 0 {name=l96 lab=PDN}
C {lab_pin.sym} 120 830 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 120 800 0 1 {name=l98 lab=VSS}
T {power-down clamp} 190 785 0 0 0.15 0.15 {}
C {nfet.sym} 560 800 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 580 770 0 1 {name=l99 lab=NCAS}
C {lab_pin.sym} 540 800 0 0 {name=l100 lab=PDN}
C {lab_pin.sym} 580 830 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 580 800 0 1 {name=l102 lab=VSS}
T {power-down clamp} 650 785 0 0 0.15 0.15 {}
C {pfet.sym} 1020 800 0 0 {name=N25 model=pmos_lvt l=20n nfin=256}
C {lab_pin.sym} 1040 770 0 1 {name=l103 lab=NRS}
C {lab_pin.sym} 1000 800 0 0 {name=l104 lab=PDN}
C {lab_pin.sym} 1040 830 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1040 800 0 1 {name=l106 lab=VDD}
T {256 fins: under 10 mV drop at 0.22 mA} 1110 785 0 0 0.15 0.15 {}
C {res.sym} 1480 800 0 0 {name=R2 value=\{2k*res_scale\}}
C {lab_pin.sym} 1480 770 0 0 {name=l107 lab=NRS}
C {lab_pin.sym} 1480 830 0 0 {name=l108 lab=RBIAS}
T {about 0.22 mA at tt, half of Ifix, so the noise of R2 and N26 counts half as much in Ifix as at a ratio of 4} 1570 785 0 0 0.15 0.15 {}
C {nfet.sym} 1940 800 0 0 {name=N26 model=nmos_slvt l=40n nfin=128}
C {lab_pin.sym} 1960 770 0 1 {name=l109 lab=RBIAS}
C {lab_pin.sym} 1920 800 0 0 {name=l110 lab=RBIAS}
C {lab_pin.sym} 1960 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1960 800 0 1 {name=l112 lab=VSS}
T {slvt at low density, so more of VDD falls across R2 and Ifix rises about 2% per 10 mV of VDD, against the ring's own pushing} 2030 785 0 0 0.15 0.15 {}
C {pfet.sym} 2400 800 0 0 {name=N27 model=pmos_lvt l=20n nfin=64}
C {lab_pin.sym} 2420 770 0 1 {name=l113 lab=NH1}
C {lab_pin.sym} 2380 800 0 0 {name=l114 lab=PDN}
C {lab_pin.sym} 2420 830 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2420 800 0 1 {name=l116 lab=VDD}
T {64 fins: about 110 Ohm, as N28 from ss to ff} 2490 785 0 0 0.15 0.15 {}
C {res.sym} 100 1000 0 0 {name=R3 value=\{3k*res_scale\}}
C {lab_pin.sym} 100 970 0 0 {name=l117 lab=NH1}
C {lab_pin.sym} 100 1030 0 0 {name=l118 lab=VHALF}
T {1.5 kOhm source for the hold switches, 0.11 mA} 190 985 0 0 0.15 0.15 {}
C {res.sym} 560 1000 0 0 {name=R4 value=\{3k*res_scale\}}
C {lab_pin.sym} 560 970 0 0 {name=l119 lab=VHALF}
C {lab_pin.sym} 560 1030 0 0 {name=l120 lab=NH2}
T {equal to R3} 650 985 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1000 0 0 {name=N28 model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1040 970 0 1 {name=l121 lab=NH2}
C {lab_pin.sym} 1000 1000 0 0 {name=l122 lab=PDNB}
C {lab_pin.sym} 1040 1030 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1040 1000 0 1 {name=l124 lab=VSS}
T {48 fins: about 110 Ohm, the PMOS cut needs 4/3 as many} 1110 985 0 0 0.15 0.15 {}
C {cap.sym} 1480 1000 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 1480 970 0 0 {name=l125 lab=NA}
C {lab_pin.sym} 1480 1030 0 0 {name=l126 lab=VSS}
T {wire load} 1495 985 0 0 0.15 0.15 {}
C {cap.sym} 1940 1000 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 1940 970 0 0 {name=l127 lab=NC}
C {lab_pin.sym} 1940 1030 0 0 {name=l128 lab=VSS}
T {wire load} 1955 985 0 0 0.15 0.15 {}
C {cap.sym} 2400 1000 0 0 {name=CW3 value=\{wire_cap\}}
C {lab_pin.sym} 2400 970 0 0 {name=l129 lab=NH1}
C {lab_pin.sym} 2400 1030 0 0 {name=l130 lab=VSS}
T {wire load} 2415 985 0 0 0.15 0.15 {}
C {cap.sym} 100 1200 0 0 {name=CW4 value=\{wire_cap\}}
C {lab_pin.sym} 100 1170 0 0 {name=l131 lab=NH2}
C {lab_pin.sym} 100 1230 0 0 {name=l132 lab=VSS}
T {wire load} 115 1185 0 0 0.15 0.15 {}
C {cap.sym} 560 1200 0 0 {name=CW5 value=\{wire_cap\}}
C {lab_pin.sym} 560 1170 0 0 {name=l133 lab=NNM}
C {lab_pin.sym} 560 1230 0 0 {name=l134 lab=VSS}
T {wire load} 575 1185 0 0 0.15 0.15 {}
C {cap.sym} 1020 1200 0 0 {name=CW6 value=\{wire_cap\}}
C {lab_pin.sym} 1020 1170 0 0 {name=l135 lab=NNS}
C {lab_pin.sym} 1020 1230 0 0 {name=l136 lab=VSS}
T {wire load} 1035 1185 0 0 0.15 0.15 {}
C {cap.sym} 1480 1200 0 0 {name=CW7 value=\{wire_cap\}}
C {lab_pin.sym} 1480 1170 0 0 {name=l137 lab=NPG}
C {lab_pin.sym} 1480 1230 0 0 {name=l138 lab=VSS}
T {wire load} 1495 1185 0 0 0.15 0.15 {}
C {cap.sym} 1940 1200 0 0 {name=CW8 value=\{wire_cap\}}
C {lab_pin.sym} 1940 1170 0 0 {name=l139 lab=NPM}
C {lab_pin.sym} 1940 1230 0 0 {name=l140 lab=VSS}
T {wire load} 1955 1185 0 0 0.15 0.15 {}
C {cap.sym} 2400 1200 0 0 {name=CW9 value=\{wire_cap\}}
C {lab_pin.sym} 2400 1170 0 0 {name=l141 lab=NPN}
C {lab_pin.sym} 2400 1230 0 0 {name=l142 lab=VSS}
T {wire load} 2415 1185 0 0 0.15 0.15 {}
C {cap.sym} 100 1400 0 0 {name=CW10 value=\{wire_cap\}}
C {lab_pin.sym} 100 1370 0 0 {name=l143 lab=NPS}
C {lab_pin.sym} 100 1430 0 0 {name=l144 lab=VSS}
T {wire load} 115 1385 0 0 0.15 0.15 {}
C {cap.sym} 560 1400 0 0 {name=CW11 value=\{wire_cap\}}
C {lab_pin.sym} 560 1370 0 0 {name=l145 lab=NRS}
C {lab_pin.sym} 560 1430 0 0 {name=l146 lab=VSS}
T {wire load} 575 1385 0 0 0.15 0.15 {}
C {cap.sym} 1020 1400 0 0 {name=CW12 value=\{wire_cap\}}
C {lab_pin.sym} 1020 1370 0 0 {name=l147 lab=PDNB}
C {lab_pin.sym} 1020 1430 0 0 {name=l148 lab=VSS}
T {wire load} 1035 1385 0 0 0.15 0.15 {}
C {pfet.sym} 1480 1400 0 0 {name=N30 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1500 1370 0 1 {name=l149 lab=NDV}
C {lab_pin.sym} 1460 1400 0 0 {name=l150 lab=PDN}
C {lab_pin.sym} 1500 1430 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 1500 1400 0 1 {name=l152 lab=VDD}
T {divider power-down cut, 1 mV drop} 1570 1385 0 0 0.15 0.15 {}
C {res.sym} 1940 1400 0 0 {name=R5 value=\{80k*res_scale\}}
C {lab_pin.sym} 1940 1370 0 0 {name=l153 lab=NDV}
C {lab_pin.sym} 1940 1430 0 0 {name=l154 lab=NDIV}
T {upper half of the divider} 2030 1385 0 0 0.15 0.15 {}
C {res.sym} 2400 1400 0 0 {name=R6 value=\{80k*res_scale\}}
C {lab_pin.sym} 2400 1370 0 0 {name=l155 lab=NDIV}
C {lab_pin.sym} 2400 1430 0 0 {name=l156 lab=VSS}
T {lower half} 2490 1385 0 0 0.15 0.15 {}
C {res.sym} 100 1600 0 0 {name=R7 value=\{20k*res_scale\}}
C {lab_pin.sym} 100 1570 0 0 {name=l157 lab=NTL}
C {lab_pin.sym} 100 1630 0 0 {name=l158 lab=VSS}
T {amplifier tail, about 6 uA} 190 1585 0 0 0.15 0.15 {}
C {pfet.sym} 560 1600 0 0 {name=N31 model=pmos_lvt l=500n nfin=16}
C {lab_pin.sym} 580 1570 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 540 1600 0 0 {name=l160 lab=NPG}
C {lab_pin.sym} 580 1630 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 580 1600 0 1 {name=l162 lab=VDD}
T {MOS capacitor: dominant pole of the reference loop} 650 1585 0 0 0.15 0.15 {}
C {pfet.sym} 1020 1600 0 0 {name=N32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 1570 0 1 {name=l163 lab=NPG}
C {lab_pin.sym} 1000 1600 0 0 {name=l164 lab=PDNB}
C {lab_pin.sym} 1040 1630 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 1040 1600 0 1 {name=l166 lab=VDD}
T {power-down clamp} 1110 1585 0 0 0.15 0.15 {}
C {cap.sym} 1480 1600 0 0 {name=CW13 value=\{wire_cap\}}
C {lab_pin.sym} 1480 1570 0 0 {name=l167 lab=NDV}
C {lab_pin.sym} 1480 1630 0 0 {name=l168 lab=VSS}
T {wire load} 1495 1585 0 0 0.15 0.15 {}
C {cap.sym} 1940 1600 0 0 {name=CW14 value=\{wire_cap\}}
C {lab_pin.sym} 1940 1570 0 0 {name=l169 lab=NDIV}
C {lab_pin.sym} 1940 1630 0 0 {name=l170 lab=VSS}
T {wire load} 1955 1585 0 0 0.15 0.15 {}
C {cap.sym} 2400 1600 0 0 {name=CW15 value=\{wire_cap\}}
C {lab_pin.sym} 2400 1570 0 0 {name=l171 lab=NTL}
C {lab_pin.sym} 2400 1630 0 0 {name=l172 lab=VSS}
T {wire load} 2415 1585 0 0 0.15 0.15 {}
C {nfet.sym} 100 1800 0 0 {name=N33 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 120 1770 0 1 {name=l173 lab=PCAS}
C {lab_pin.sym} 80 1800 0 0 {name=l174 lab=NSU}
C {lab_pin.sym} 120 1830 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 120 1800 0 1 {name=l176 lab=VSS}
T {start-up: pulls PCAS down until NBIAS rises, then rests under 4 nA} 190 1785 0 0 0.15 0.15 {}
C {pfet.sym} 560 1800 0 0 {name=N34 model=pmos_rvt l=100n nfin=1}
C {lab_pin.sym} 580 1770 0 1 {name=l177 lab=NSU}
C {lab_pin.sym} 540 1800 0 0 {name=l178 lab=NBIAS}
C {lab_pin.sym} 580 1830 0 1 {name=l179 lab=PDNB}
C {lab_pin.sym} 580 1800 0 1 {name=l180 lab=VDD}
T {1 fin rvt 100 nm: weak pull-up under 1 uA at rest, fed from PDNB so the leg stays off in power-down} 650 1785 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1800 0 0 {name=N35 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1040 1770 0 1 {name=l181 lab=NSU}
C {lab_pin.sym} 1000 1800 0 0 {name=l182 lab=NBIAS}
C {lab_pin.sym} 1040 1830 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1040 1800 0 1 {name=l184 lab=VSS}
T {2 fins slvt: the leg's gate trips near 0.2 V, under NBIAS at every corner} 1110 1785 0 0 0.15 0.15 {}
C {nfet.sym} 1480 1800 0 0 {name=N36 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1500 1770 0 1 {name=l185 lab=NSU}
C {lab_pin.sym} 1460 1800 0 0 {name=l186 lab=PDN}
C {lab_pin.sym} 1500 1830 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1500 1800 0 1 {name=l188 lab=VSS}
T {holds the leg's gate low in power-down} 1570 1785 0 0 0.15 0.15 {}
C {cap.sym} 1940 1800 0 0 {name=CW16 value=\{wire_cap\}}
C {lab_pin.sym} 1940 1770 0 0 {name=l189 lab=NSU}
C {lab_pin.sym} 1940 1830 0 0 {name=l190 lab=VSS}
T {wire load} 1955 1785 0 0 0.15 0.15 {}
