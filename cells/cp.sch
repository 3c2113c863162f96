v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch    Source-switching charge pump with trim} -400 -520 0 0 0.3 0.3 {}
T {Source-switching pump, 100 uA, with turn-off injection pairs, CslowN and bias decoupling; a full-size replica and an amplifier set PBIAS} -400 -480 0 0 0.2 0.2 {}
T {Trim leg on the NMOS mirror, steered into NX by one switch for bit 5 and one for bits 0 to 4, LSB near 1.1 uA; the replica carries a fixed leg equal to code 32} -400 -455 0 0 0.2 0.2 {}
C {iopin.sym} -360 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -240 0 0 {name=p3 lab=UP}
C {ipin.sym} -360 -210 0 0 {name=p4 lab=UPB}
C {ipin.sym} -360 -180 0 0 {name=p5 lab=DN}
C {ipin.sym} -360 -150 0 0 {name=p6 lab=DNB}
C {ipin.sym} -360 -120 0 0 {name=p7 lab=PUMPEN}
C {ipin.sym} -360 -90 0 0 {name=p8 lab=T0}
C {ipin.sym} -360 -60 0 0 {name=p9 lab=T1}
C {ipin.sym} -360 -30 0 0 {name=p10 lab=T2}
C {ipin.sym} -360 0 0 0 {name=p11 lab=T3}
C {ipin.sym} -360 30 0 0 {name=p12 lab=T4}
C {ipin.sym} -360 60 0 0 {name=p13 lab=T5}
C {iopin.sym} -360 90 0 0 {name=p14 lab=NBIAS}
C {iopin.sym} -360 120 0 0 {name=p15 lab=NCAS}
C {iopin.sym} -360 150 0 0 {name=p16 lab=PBIAS}
C {iopin.sym} -360 180 0 0 {name=p17 lab=PCAS}
C {opin.sym} -360 210 0 0 {name=p18 lab=OUT}
C {pfet.sym} 100 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PUMPEN}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
T {2 fins: static enable} 190 -15 0 0 0.15 0.15 {}
C {nfet.sym} 560 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=PUMPEN}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=VSS}
T {2 fins: static enable} 650 -15 0 0 0.15 0.15 {}
C {pfet.sym} 1020 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1040 -30 0 1 {name=l9 lab=NO1}
C {lab_pin.sym} 1000 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1040 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=VDD}
T {8 fins: NOR enable device} 1110 -15 0 0 0.15 0.15 {}
C {pfet.sym} 1480 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=UPA}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=UPB}
C {lab_pin.sym} 1500 30 0 1 {name=l15 lab=NO1}
C {lab_pin.sym} 1500 0 0 1 {name=l16 lab=VDD}
T {8 fins: stacked NOR pull-up, turn-on edge of UP} 1570 -15 0 0 0.15 0.15 {}
C {nfet.sym} 1940 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1960 -30 0 1 {name=l17 lab=UPA}
C {lab_pin.sym} 1920 0 0 0 {name=l18 lab=UPB}
C {lab_pin.sym} 1960 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1960 0 0 1 {name=l20 lab=VSS}
T {3 fins: NOR pull-down, turn-off edge of UP} 2030 -15 0 0 0.15 0.15 {}
C {nfet.sym} 2400 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l21 lab=UPA}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2420 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l24 lab=VSS}
T {holds UP off when disabled} 2490 -15 0 0 0.15 0.15 {}
C {pfet.sym} 100 200 0 0 {name=N7 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 120 170 0 1 {name=l25 lab=UPBG}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=UPA}
C {lab_pin.sym} 120 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=VDD}
T {12 fins: drives the UP switch off} 190 185 0 0 0.15 0.15 {}
C {nfet.sym} 560 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 580 170 0 1 {name=l29 lab=UPBG}
C {lab_pin.sym} 540 200 0 0 {name=l30 lab=UPA}
C {lab_pin.sym} 580 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 580 200 0 1 {name=l32 lab=VSS}
T {12 fins: drives the UP switch on} 650 185 0 0 0.15 0.15 {}
C {nfet.sym} 1020 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1040 170 0 1 {name=l33 lab=DNA}
C {lab_pin.sym} 1000 200 0 0 {name=l34 lab=DN}
C {lab_pin.sym} 1040 230 0 1 {name=l35 lab=NA1}
C {lab_pin.sym} 1040 200 0 1 {name=l36 lab=VSS}
T {4 fins: stacked NAND pull-down, light load on DN} 1110 185 0 0 0.15 0.15 {}
C {nfet.sym} 1480 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 170 0 1 {name=l37 lab=NA1}
C {lab_pin.sym} 1460 200 0 0 {name=l38 lab=PUMPEN}
C {lab_pin.sym} 1500 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1500 200 0 1 {name=l40 lab=VSS}
T {4 fins: NAND enable device} 1570 185 0 0 0.15 0.15 {}
C {pfet.sym} 1940 200 0 0 {name=N51 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1960 170 0 1 {name=l41 lab=DNA}
C {lab_pin.sym} 1920 200 0 0 {name=l42 lab=DN}
C {lab_pin.sym} 1960 230 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1960 200 0 1 {name=l44 lab=VDD}
T {2 fins: NAND pull-up} 2030 185 0 0 0.15 0.15 {}
C {pfet.sym} 2400 200 0 0 {name=N52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 170 0 1 {name=l45 lab=DNA}
C {lab_pin.sym} 2380 200 0 0 {name=l46 lab=PUMPEN}
C {lab_pin.sym} 2420 230 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2420 200 0 1 {name=l48 lab=VDD}
T {holds DN off when disabled} 2490 185 0 0 0.15 0.15 {}
C {pfet.sym} 100 400 0 0 {name=N53 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 120 370 0 1 {name=l49 lab=DNG}
C {lab_pin.sym} 80 400 0 0 {name=l50 lab=DNA}
C {lab_pin.sym} 120 430 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 120 400 0 1 {name=l52 lab=VDD}
T {12 fins: drives the DN switch and both steering switches on} 190 385 0 0 0.15 0.15 {}
C {nfet.sym} 560 400 0 0 {name=N54 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 580 370 0 1 {name=l53 lab=DNG}
C {lab_pin.sym} 540 400 0 0 {name=l54 lab=DNA}
C {lab_pin.sym} 580 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 580 400 0 1 {name=l56 lab=VSS}
T {8 fins: drives the DN switch off} 650 385 0 0 0.15 0.15 {}
C {pfet.sym} 1020 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1040 370 0 1 {name=l57 lab=UPX}
C {lab_pin.sym} 1000 400 0 0 {name=l58 lab=UPBG}
C {lab_pin.sym} 1040 430 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1040 400 0 1 {name=l60 lab=VDD}
T {20n pull-up: UPX is high within 30 ps, so short and long UP pulses end alike} 1110 385 0 0 0.15 0.15 {}
C {nfet.sym} 1480 400 0 0 {name=N12 model=nmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1500 370 0 1 {name=l61 lab=UPX}
C {lab_pin.sym} 1460 400 0 0 {name=l62 lab=UPBG}
C {lab_pin.sym} 1500 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1500 400 0 1 {name=l64 lab=VSS}
T {120n, 1 fin: slow inverter sets td} 1570 385 0 0 0.15 0.15 {}
C {pfet.sym} 1940 400 0 0 {name=N13 model=pmos_lvt l=120n nfin=1}
C {lab_pin.sym} 1960 370 0 1 {name=l65 lab=DNX}
C {lab_pin.sym} 1920 400 0 0 {name=l66 lab=DNG}
C {lab_pin.sym} 1960 430 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1960 400 0 1 {name=l68 lab=VDD}
T {120n, 1 fin: slow inverter sets td near 17 ps} 2030 385 0 0 0.15 0.15 {}
C {nfet.sym} 2400 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 370 0 1 {name=l69 lab=DNX}
C {lab_pin.sym} 2380 400 0 0 {name=l70 lab=DNG}
C {lab_pin.sym} 2420 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l72 lab=VSS}
T {20n pull-down: DNX is low within 30 ps, so short and long DN pulses end alike} 2490 385 0 0 0.15 0.15 {}
C {pfet.sym} 100 600 0 0 {name=N15 model=pmos_rvt l=20n nfin=40}
C {lab_pin.sym} 120 570 0 1 {name=l73 lab=NODEP}
C {lab_pin.sym} 80 600 0 0 {name=l74 lab=UPBG}
C {lab_pin.sym} 120 630 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 120 600 0 1 {name=l76 lab=VDD}
T {40 fins rvt: 20 mV drop at 100 uA, 10 nA leakage at 125 C} 190 585 0 0 0.15 0.15 {}
C {pfet.sym} 560 600 0 0 {name=N16 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 580 570 0 1 {name=l77 lab=NPC}
C {lab_pin.sym} 540 600 0 0 {name=l78 lab=PBIAS}
C {lab_pin.sym} 580 630 0 1 {name=l79 lab=NODEP}
C {lab_pin.sym} 580 600 0 1 {name=l80 lab=VDD}
T {48 fins slvt: about 2 uA a fin, PBIAS high enough for the amplifier's output} 650 585 0 0 0.15 0.15 {}
C {pfet.sym} 1020 600 0 0 {name=N17 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1040 570 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1000 600 0 0 {name=l82 lab=PCAS}
C {lab_pin.sym} 1040 630 0 1 {name=l83 lab=NPC}
C {lab_pin.sym} 1040 600 0 1 {name=l84 lab=VDD}
T {cascode at the source's density} 1110 585 0 0 0.15 0.15 {}
C {nfet.sym} 1480 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1500 570 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1460 600 0 0 {name=l86 lab=NCAS}
C {lab_pin.sym} 1500 630 0 1 {name=l87 lab=NX}
C {lab_pin.sym} 1500 600 0 1 {name=l88 lab=VSS}
T {24 fins: 100 uA cascode near 4 uA a fin} 1570 585 0 0 0.15 0.15 {}
C {nfet.sym} 1940 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1960 570 0 1 {name=l89 lab=NX}
C {lab_pin.sym} 1920 600 0 0 {name=l90 lab=NBIAS}
C {lab_pin.sym} 1960 630 0 1 {name=l91 lab=NODEN}
C {lab_pin.sym} 1960 600 0 1 {name=l92 lab=VSS}
T {12 fins: 50 uA, the trim leg adds 51 uA at code 32} 2030 585 0 0 0.15 0.15 {}
C {nfet.sym} 2400 600 0 0 {name=N20 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2420 570 0 1 {name=l93 lab=NODEN}
C {lab_pin.sym} 2380 600 0 0 {name=l94 lab=DNG}
C {lab_pin.sym} 2420 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l96 lab=VSS}
T {16 fins: 17 mV drop at 50 uA, four times the replica switch} 2490 585 0 0 0.15 0.15 {}
C {pfet.sym} 100 800 0 0 {name=N21 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 770 0 1 {name=l97 lab=NIN}
C {lab_pin.sym} 80 800 0 0 {name=l98 lab=DNG}
C {lab_pin.sym} 120 830 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 120 800 0 1 {name=l100 lab=VDD}
T {4 fins: lifts NodeN for td after DN falls} 190 785 0 0 0.15 0.15 {}
C {pfet.sym} 560 800 0 0 {name=N22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 580 770 0 1 {name=l101 lab=NODEN}
C {lab_pin.sym} 540 800 0 0 {name=l102 lab=DNX}
C {lab_pin.sym} 580 830 0 1 {name=l103 lab=NIN}
C {lab_pin.sym} 580 800 0 1 {name=l104 lab=VDD}
T {1 fin: lifts NodeN only to about VCTRL, so its tail ends inside the event} 650 785 0 0 0.15 0.15 {}
C {nfet.sym} 1020 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1040 770 0 1 {name=l105 lab=NODEP}
C {lab_pin.sym} 1000 800 0 0 {name=l106 lab=UPBG}
C {lab_pin.sym} 1040 830 0 1 {name=l107 lab=NIP}
C {lab_pin.sym} 1040 800 0 1 {name=l108 lab=VSS}
T {4 fins: pulls NodeP down for td after UP falls} 1110 785 0 0 0.15 0.15 {}
C {nfet.sym} 1480 800 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1500 770 0 1 {name=l109 lab=NIP}
C {lab_pin.sym} 1460 800 0 0 {name=l110 lab=UPX}
C {lab_pin.sym} 1500 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1500 800 0 1 {name=l112 lab=VSS}
T {2 fins: series pair, shallow NodeP pull keeps the PBIAS kick small at low VCTRL} 1570 785 0 0 0.15 0.15 {}
C {nfet.sym} 1940 800 0 0 {name=N25 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1960 770 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1920 800 0 0 {name=l114 lab=NODEN}
C {lab_pin.sym} 1960 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1960 800 0 1 {name=l116 lab=VSS}
T {CslowN, 4 fins: inverted while NodeN idles high, delays the DN turn-on} 2030 785 0 0 0.15 0.15 {}
C {pfet.sym} 2400 800 0 0 {name=N59 model=pmos_lvt l=500n nfin=480}
C {lab_pin.sym} 2420 770 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2380 800 0 0 {name=l118 lab=PBIAS}
C {lab_pin.sym} 2420 830 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2420 800 0 1 {name=l120 lab=VDD}
T {CP, 480 fins, 500n: holds PBIAS when NodeP swings, whose kick left the UP plateau 2.5 to 5% low} 2490 785 0 0 0.15 0.15 {}
C {pfet.sym} 100 1000 0 0 {name=N60 model=pmos_lvt l=500n nfin=40}
C {lab_pin.sym} 120 970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=l122 lab=PCAS}
C {lab_pin.sym} 120 1030 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 120 1000 0 1 {name=l124 lab=VDD}
T {40 fins, 500n: holds PCAS} 190 985 0 0 0.15 0.15 {}
C {nfet.sym} 560 1000 0 0 {name=N61 model=nmos_lvt l=500n nfin=320}
C {lab_pin.sym} 580 970 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 540 1000 0 0 {name=l126 lab=NBIAS}
C {lab_pin.sym} 580 1030 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 580 1000 0 1 {name=l128 lab=VSS}
T {CN, 320 fins, 500n: holds NBIAS when NodeN swings; a smaller kick keeps DN flat through the LONG event} 650 985 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1000 0 0 {name=N62 model=nmos_lvt l=500n nfin=40}
C {lab_pin.sym} 1040 970 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1000 1000 0 0 {name=l130 lab=NCAS}
C {lab_pin.sym} 1040 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1040 1000 0 1 {name=l132 lab=VSS}
T {40 fins, 500n: holds NCAS} 1110 985 0 0 0.15 0.15 {}
C {pfet.sym} 1480 1000 0 0 {name=N26 model=pmos_slvt l=100n nfin=4}
C {lab_pin.sym} 1500 970 0 1 {name=l133 lab=NTRIM}
C {lab_pin.sym} 1460 1000 0 0 {name=l134 lab=NTG}
C {lab_pin.sym} 1500 1030 0 1 {name=l135 lab=NTP}
C {lab_pin.sym} 1500 1000 0 1 {name=l136 lab=VDD}
T {copy of the NBIAS-side current sets the unit current, so the trim share is fixed} 1570 985 0 0 0.15 0.15 {}
C {pfet.sym} 1940 1000 0 0 {name=N50 model=pmos_rvt l=20n nfin=9}
C {lab_pin.sym} 1960 970 0 1 {name=l137 lab=NTP}
C {lab_pin.sym} 1920 1000 0 0 {name=l138 lab=VSS}
C {lab_pin.sym} 1960 1030 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 1960 1000 0 1 {name=l140 lab=VDD}
T {always on, at the UP switch's density for both copies} 2030 985 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1000 0 0 {name=N27 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 970 0 1 {name=l141 lab=NTRIM}
C {lab_pin.sym} 2380 1000 0 0 {name=l142 lab=NCAS}
C {lab_pin.sym} 2420 1030 0 1 {name=l143 lab=NXR}
C {lab_pin.sym} 2420 1000 0 1 {name=l144 lab=VSS}
T {2 fins: replica cascode, puts the replica drain near NX} 2490 985 0 0 0.15 0.15 {}
C {nfet.sym} 100 1200 0 0 {name=N31 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 120 1170 0 1 {name=l145 lab=NTR3}
C {lab_pin.sym} 80 1200 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 120 1230 0 1 {name=l147 lab=NXR}
C {lab_pin.sym} 120 1200 0 1 {name=l148 lab=VSS}
T {matches the drop of the steering switch} 190 1185 0 0 0.15 0.15 {}
C {nfet.sym} 560 1200 0 0 {name=N30 model=nmos_lvt l=20n nfin=13}
C {lab_pin.sym} 580 1170 0 1 {name=l149 lab=NTR3}
C {lab_pin.sym} 540 1200 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 580 1230 0 1 {name=l151 lab=NTR2}
C {lab_pin.sym} 580 1200 0 1 {name=l152 lab=VSS}
T {matches the drop of the bit switches} 650 1185 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1200 0 0 {name=N28 model=nmos_slvt l=600n nfin=13}
C {lab_pin.sym} 1040 1170 0 1 {name=l153 lab=NTR2}
C {lab_pin.sym} 1000 1200 0 0 {name=l154 lab=NTRIM}
C {lab_pin.sym} 1040 1230 0 1 {name=l155 lab=NTR1}
C {lab_pin.sym} 1040 1200 0 1 {name=l156 lab=VSS}
T {13 fins: replica of 6.5 LSB, gate on its cascode's drain} 1110 1185 0 0 0.15 0.15 {}
C {nfet.sym} 1480 1200 0 0 {name=N29 model=nmos_slvt l=600n nfin=13}
C {lab_pin.sym} 1500 1170 0 1 {name=l157 lab=NTR1}
C {lab_pin.sym} 1460 1200 0 0 {name=l158 lab=NTRIM}
C {lab_pin.sym} 1500 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1500 1200 0 1 {name=l160 lab=VSS}
T {second device of the replica stack} 1570 1185 0 0 0.15 0.15 {}
C {nfet.sym} 1940 1200 0 0 {name=N55 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1960 1170 0 1 {name=l161 lab=NX}
C {lab_pin.sym} 1920 1200 0 0 {name=l162 lab=DNG}
C {lab_pin.sym} 1960 1230 0 1 {name=l163 lab=NTD}
C {lab_pin.sym} 1960 1200 0 1 {name=l164 lab=VSS}
T {12 fins: steers bit 5 into NX while DN is on; bits 0 to 4 have their own switch N83, so its drop does not grow with the code} 2030 1185 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1200 0 0 {name=N56 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2420 1170 0 1 {name=l165 lab=NDUMP}
C {lab_pin.sym} 2380 1200 0 0 {name=l166 lab=DNA}
C {lab_pin.sym} 2420 1230 0 1 {name=l167 lab=NTD}
C {lab_pin.sym} 2420 1200 0 1 {name=l168 lab=VSS}
T {5 fins: dumps bit 5 while DN is off; sets the level its units start a DN pulse from} 2490 1185 0 0 0.15 0.15 {}
C {nfet.sym} 560 1400 0 0 {name=N58 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 580 1370 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 540 1400 0 0 {name=l174 lab=NCAS}
C {lab_pin.sym} 580 1430 0 1 {name=l175 lab=NDUMP}
C {lab_pin.sym} 580 1400 0 1 {name=l176 lab=VSS}
T {16 fins: holds the dump node at NX, so the units never see a step} 650 1385 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1400 0 0 {name=N32 model=nmos_slvt l=600n nfin=2}
C {lab_pin.sym} 1040 1370 0 1 {name=l177 lab=NU0C}
C {lab_pin.sym} 1000 1400 0 0 {name=l178 lab=NTRIM}
C {lab_pin.sym} 1040 1430 0 1 {name=l179 lab=NU0A}
C {lab_pin.sym} 1040 1400 0 1 {name=l180 lab=VSS}
T {bit 0, 2 fins, 600n: triode unit, gm/Id near 5 /V, 1.2 uA an LSB} 1110 1385 0 0 0.15 0.15 {}
C {nfet.sym} 1480 1400 0 0 {name=N33 model=nmos_slvt l=600n nfin=2}
C {lab_pin.sym} 1500 1370 0 1 {name=l181 lab=NU0A}
C {lab_pin.sym} 1460 1400 0 0 {name=l182 lab=NTRIM}
C {lab_pin.sym} 1500 1430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1500 1400 0 1 {name=l184 lab=VSS}
T {stacked, halves the unit's offset} 1570 1385 0 0 0.15 0.15 {}
C {nfet.sym} 1940 1400 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1960 1370 0 1 {name=l185 lab=NTL}
C {lab_pin.sym} 1920 1400 0 0 {name=l186 lab=T0}
C {lab_pin.sym} 1960 1430 0 1 {name=l187 lab=NU0C}
C {lab_pin.sym} 1960 1400 0 1 {name=l188 lab=VSS}
T {bit switch, 2 fins} 2030 1385 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1400 0 0 {name=N35 model=nmos_slvt l=600n nfin=4}
C {lab_pin.sym} 2420 1370 0 1 {name=l189 lab=NU1C}
C {lab_pin.sym} 2380 1400 0 0 {name=l190 lab=NTRIM}
C {lab_pin.sym} 2420 1430 0 1 {name=l191 lab=NU1A}
C {lab_pin.sym} 2420 1400 0 1 {name=l192 lab=VSS}
T {bit 1, 4 fins, 600n: triode unit, gm/Id near 5 /V, 1.2 uA an LSB} 2490 1385 0 0 0.15 0.15 {}
C {nfet.sym} 100 1600 0 0 {name=N36 model=nmos_slvt l=600n nfin=4}
C {lab_pin.sym} 120 1570 0 1 {name=l193 lab=NU1A}
C {lab_pin.sym} 80 1600 0 0 {name=l194 lab=NTRIM}
C {lab_pin.sym} 120 1630 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 120 1600 0 1 {name=l196 lab=VSS}
T {stacked, halves the unit's offset} 190 1585 0 0 0.15 0.15 {}
C {nfet.sym} 560 1600 0 0 {name=N37 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 580 1570 0 1 {name=l197 lab=NTL}
C {lab_pin.sym} 540 1600 0 0 {name=l198 lab=T1}
C {lab_pin.sym} 580 1630 0 1 {name=l199 lab=NU1C}
C {lab_pin.sym} 580 1600 0 1 {name=l200 lab=VSS}
T {bit switch, 4 fins} 650 1585 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1600 0 0 {name=N38 model=nmos_slvt l=600n nfin=8}
C {lab_pin.sym} 1040 1570 0 1 {name=l201 lab=NU2C}
C {lab_pin.sym} 1000 1600 0 0 {name=l202 lab=NTRIM}
C {lab_pin.sym} 1040 1630 0 1 {name=l203 lab=NU2A}
C {lab_pin.sym} 1040 1600 0 1 {name=l204 lab=VSS}
T {bit 2, 8 fins, 600n: triode unit, gm/Id near 5 /V, 1.2 uA an LSB} 1110 1585 0 0 0.15 0.15 {}
C {nfet.sym} 1480 1600 0 0 {name=N39 model=nmos_slvt l=600n nfin=8}
C {lab_pin.sym} 1500 1570 0 1 {name=l205 lab=NU2A}
C {lab_pin.sym} 1460 1600 0 0 {name=l206 lab=NTRIM}
C {lab_pin.sym} 1500 1630 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1500 1600 0 1 {name=l208 lab=VSS}
T {stacked, halves the unit's offset} 1570 1585 0 0 0.15 0.15 {}
C {nfet.sym} 1940 1600 0 0 {name=N40 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1960 1570 0 1 {name=l209 lab=NTL}
C {lab_pin.sym} 1920 1600 0 0 {name=l210 lab=T2}
C {lab_pin.sym} 1960 1630 0 1 {name=l211 lab=NU2C}
C {lab_pin.sym} 1960 1600 0 1 {name=l212 lab=VSS}
T {bit switch, 8 fins} 2030 1585 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1600 0 0 {name=N41 model=nmos_slvt l=600n nfin=16}
C {lab_pin.sym} 2420 1570 0 1 {name=l213 lab=NU3C}
C {lab_pin.sym} 2380 1600 0 0 {name=l214 lab=NTRIM}
C {lab_pin.sym} 2420 1630 0 1 {name=l215 lab=NU3A}
C {lab_pin.sym} 2420 1600 0 1 {name=l216 lab=VSS}
T {bit 3, 16 fins, 600n: triode unit, gm/Id near 5 /V, 1.2 uA an LSB} 2490 1585 0 0 0.15 0.15 {}
C {nfet.sym} 100 1800 0 0 {name=N42 model=nmos_slvt l=600n nfin=16}
C {lab_pin.sym} 120 1770 0 1 {name=l217 lab=NU3A}
C {lab_pin.sym} 80 1800 0 0 {name=l218 lab=NTRIM}
C {lab_pin.sym} 120 1830 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 120 1800 0 1 {name=l220 lab=VSS}
T {stacked, halves the unit's offset} 190 1785 0 0 0.15 0.15 {}
C {nfet.sym} 560 1800 0 0 {name=N43 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 580 1770 0 1 {name=l221 lab=NTL}
C {lab_pin.sym} 540 1800 0 0 {name=l222 lab=T3}
C {lab_pin.sym} 580 1830 0 1 {name=l223 lab=NU3C}
C {lab_pin.sym} 580 1800 0 1 {name=l224 lab=VSS}
T {bit switch, 16 fins} 650 1785 0 0 0.15 0.15 {}
C {nfet.sym} 1020 1800 0 0 {name=N44 model=nmos_slvt l=600n nfin=32}
C {lab_pin.sym} 1040 1770 0 1 {name=l225 lab=NU4C}
C {lab_pin.sym} 1000 1800 0 0 {name=l226 lab=NTRIM}
C {lab_pin.sym} 1040 1830 0 1 {name=l227 lab=NU4A}
C {lab_pin.sym} 1040 1800 0 1 {name=l228 lab=VSS}
T {bit 4, 32 fins, 600n: triode unit, gm/Id near 5 /V, 1.2 uA an LSB} 1110 1785 0 0 0.15 0.15 {}
C {nfet.sym} 1480 1800 0 0 {name=N45 model=nmos_slvt l=600n nfin=32}
C {lab_pin.sym} 1500 1770 0 1 {name=l229 lab=NU4A}
C {lab_pin.sym} 1460 1800 0 0 {name=l230 lab=NTRIM}
C {lab_pin.sym} 1500 1830 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1500 1800 0 1 {name=l232 lab=VSS}
T {stacked, halves the unit's offset} 1570 1785 0 0 0.15 0.15 {}
C {nfet.sym} 1940 1800 0 0 {name=N46 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1960 1770 0 1 {name=l233 lab=NTL}
C {lab_pin.sym} 1920 1800 0 0 {name=l234 lab=T4}
C {lab_pin.sym} 1960 1830 0 1 {name=l235 lab=NU4C}
C {lab_pin.sym} 1960 1800 0 1 {name=l236 lab=VSS}
T {bit switch, 32 fins} 2030 1785 0 0 0.15 0.15 {}
C {nfet.sym} 2400 1800 0 0 {name=N47 model=nmos_slvt l=600n nfin=64}
C {lab_pin.sym} 2420 1770 0 1 {name=l237 lab=NU5C}
C {lab_pin.sym} 2380 1800 0 0 {name=l238 lab=NTRIM}
C {lab_pin.sym} 2420 1830 0 1 {name=l239 lab=NU5A}
C {lab_pin.sym} 2420 1800 0 1 {name=l240 lab=VSS}
T {bit 5, 64 fins, 600n: triode unit, gm/Id near 5 /V, 1.2 uA an LSB} 2490 1785 0 0 0.15 0.15 {}
C {nfet.sym} 100 2000 0 0 {name=N48 model=nmos_slvt l=600n nfin=64}
C {lab_pin.sym} 120 1970 0 1 {name=l241 lab=NU5A}
C {lab_pin.sym} 80 2000 0 0 {name=l242 lab=NTRIM}
C {lab_pin.sym} 120 2030 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 120 2000 0 1 {name=l244 lab=VSS}
T {stacked, halves the unit's offset} 190 1985 0 0 0.15 0.15 {}
C {nfet.sym} 560 2000 0 0 {name=N49 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 580 1970 0 1 {name=l245 lab=NTD}
C {lab_pin.sym} 540 2000 0 0 {name=l246 lab=T5}
C {lab_pin.sym} 580 2030 0 1 {name=l247 lab=NU5C}
C {lab_pin.sym} 580 2000 0 1 {name=l248 lab=VSS}
T {bit switch, 64 fins} 650 1985 0 0 0.15 0.15 {}
C {cap.sym} 1020 2000 0 0 {name=CW1 value=\{wire_cap\}}
C {lab_pin.sym} 1020 1970 0 0 {name=l249 lab=DNA}
C {lab_pin.sym} 1020 2030 0 0 {name=l250 lab=VSS}
T {wire load} 1035 1985 0 0 0.15 0.15 {}
C {cap.sym} 1480 2000 0 0 {name=CW2 value=\{wire_cap\}}
C {lab_pin.sym} 1480 1970 0 0 {name=l251 lab=DNG}
C {lab_pin.sym} 1480 2030 0 0 {name=l252 lab=VSS}
T {wire load} 1495 1985 0 0 0.15 0.15 {}
C {cap.sym} 1940 2000 0 0 {name=CW3 value=\{wire_cap\}}
C {lab_pin.sym} 1940 1970 0 0 {name=l253 lab=DNX}
C {lab_pin.sym} 1940 2030 0 0 {name=l254 lab=VSS}
T {wire load} 1955 1985 0 0 0.15 0.15 {}
C {cap.sym} 2400 2000 0 0 {name=CW4 value=\{wire_cap\}}
C {lab_pin.sym} 2400 1970 0 0 {name=l255 lab=ENB}
C {lab_pin.sym} 2400 2030 0 0 {name=l256 lab=VSS}
T {wire load} 2415 1985 0 0 0.15 0.15 {}
C {cap.sym} 100 2200 0 0 {name=CW5 value=\{wire_cap\}}
C {lab_pin.sym} 100 2170 0 0 {name=l257 lab=NA1}
C {lab_pin.sym} 100 2230 0 0 {name=l258 lab=VSS}
T {wire load} 115 2185 0 0 0.15 0.15 {}
C {cap.sym} 560 2200 0 0 {name=CW6 value=\{wire_cap\}}
C {lab_pin.sym} 560 2170 0 0 {name=l259 lab=NDUMP}
C {lab_pin.sym} 560 2230 0 0 {name=l260 lab=VSS}
T {wire load} 575 2185 0 0 0.15 0.15 {}
C {cap.sym} 1020 2200 0 0 {name=CW7 value=\{wire_cap\}}
C {lab_pin.sym} 1020 2170 0 0 {name=l261 lab=NIN}
C {lab_pin.sym} 1020 2230 0 0 {name=l262 lab=VSS}
T {wire load} 1035 2185 0 0 0.15 0.15 {}
C {cap.sym} 1480 2200 0 0 {name=CW8 value=\{wire_cap\}}
C {lab_pin.sym} 1480 2170 0 0 {name=l263 lab=NIP}
C {lab_pin.sym} 1480 2230 0 0 {name=l264 lab=VSS}
T {wire load} 1495 2185 0 0 0.15 0.15 {}
C {cap.sym} 1940 2200 0 0 {name=CW9 value=\{wire_cap\}}
C {lab_pin.sym} 1940 2170 0 0 {name=l265 lab=NO1}
C {lab_pin.sym} 1940 2230 0 0 {name=l266 lab=VSS}
T {wire load} 1955 2185 0 0 0.15 0.15 {}
C {cap.sym} 2400 2200 0 0 {name=CW10 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2170 0 0 {name=l267 lab=NODEN}
C {lab_pin.sym} 2400 2230 0 0 {name=l268 lab=VSS}
T {wire load} 2415 2185 0 0 0.15 0.15 {}
C {cap.sym} 100 2400 0 0 {name=CW11 value=\{wire_cap\}}
C {lab_pin.sym} 100 2370 0 0 {name=l269 lab=NODEP}
C {lab_pin.sym} 100 2430 0 0 {name=l270 lab=VSS}
T {wire load} 115 2385 0 0 0.15 0.15 {}
C {cap.sym} 560 2400 0 0 {name=CW12 value=\{wire_cap\}}
C {lab_pin.sym} 560 2370 0 0 {name=l271 lab=NPC}
C {lab_pin.sym} 560 2430 0 0 {name=l272 lab=VSS}
T {wire load} 575 2385 0 0 0.15 0.15 {}
C {cap.sym} 1020 2400 0 0 {name=CW13 value=\{wire_cap\}}
C {lab_pin.sym} 1020 2370 0 0 {name=l273 lab=NTD}
C {lab_pin.sym} 1020 2430 0 0 {name=l274 lab=VSS}
T {wire load} 1035 2385 0 0 0.15 0.15 {}
C {cap.sym} 1480 2400 0 0 {name=CW14 value=\{wire_cap\}}
C {lab_pin.sym} 1480 2370 0 0 {name=l275 lab=NTP}
C {lab_pin.sym} 1480 2430 0 0 {name=l276 lab=VSS}
T {wire load} 1495 2385 0 0 0.15 0.15 {}
C {cap.sym} 1940 2400 0 0 {name=CW15 value=\{wire_cap\}}
C {lab_pin.sym} 1940 2370 0 0 {name=l277 lab=NTR1}
C {lab_pin.sym} 1940 2430 0 0 {name=l278 lab=VSS}
T {wire load} 1955 2385 0 0 0.15 0.15 {}
C {cap.sym} 2400 2400 0 0 {name=CW16 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2370 0 0 {name=l279 lab=NTR2}
C {lab_pin.sym} 2400 2430 0 0 {name=l280 lab=VSS}
T {wire load} 2415 2385 0 0 0.15 0.15 {}
C {cap.sym} 100 2600 0 0 {name=CW17 value=\{wire_cap\}}
C {lab_pin.sym} 100 2570 0 0 {name=l281 lab=NTR3}
C {lab_pin.sym} 100 2630 0 0 {name=l282 lab=VSS}
T {wire load} 115 2585 0 0 0.15 0.15 {}
C {cap.sym} 560 2600 0 0 {name=CW18 value=\{wire_cap\}}
C {lab_pin.sym} 560 2570 0 0 {name=l283 lab=NTRIM}
C {lab_pin.sym} 560 2630 0 0 {name=l284 lab=VSS}
T {wire load} 575 2585 0 0 0.15 0.15 {}
C {cap.sym} 1020 2600 0 0 {name=CW19 value=\{wire_cap\}}
C {lab_pin.sym} 1020 2570 0 0 {name=l285 lab=NU0A}
C {lab_pin.sym} 1020 2630 0 0 {name=l286 lab=VSS}
T {wire load} 1035 2585 0 0 0.15 0.15 {}
C {cap.sym} 1480 2600 0 0 {name=CW20 value=\{wire_cap\}}
C {lab_pin.sym} 1480 2570 0 0 {name=l287 lab=NU0C}
C {lab_pin.sym} 1480 2630 0 0 {name=l288 lab=VSS}
T {wire load} 1495 2585 0 0 0.15 0.15 {}
C {cap.sym} 1940 2600 0 0 {name=CW21 value=\{wire_cap\}}
C {lab_pin.sym} 1940 2570 0 0 {name=l289 lab=NU1A}
C {lab_pin.sym} 1940 2630 0 0 {name=l290 lab=VSS}
T {wire load} 1955 2585 0 0 0.15 0.15 {}
C {cap.sym} 2400 2600 0 0 {name=CW22 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2570 0 0 {name=l291 lab=NU1C}
C {lab_pin.sym} 2400 2630 0 0 {name=l292 lab=VSS}
T {wire load} 2415 2585 0 0 0.15 0.15 {}
C {cap.sym} 100 2800 0 0 {name=CW23 value=\{wire_cap\}}
C {lab_pin.sym} 100 2770 0 0 {name=l293 lab=NU2A}
C {lab_pin.sym} 100 2830 0 0 {name=l294 lab=VSS}
T {wire load} 115 2785 0 0 0.15 0.15 {}
C {cap.sym} 560 2800 0 0 {name=CW24 value=\{wire_cap\}}
C {lab_pin.sym} 560 2770 0 0 {name=l295 lab=NU2C}
C {lab_pin.sym} 560 2830 0 0 {name=l296 lab=VSS}
T {wire load} 575 2785 0 0 0.15 0.15 {}
C {cap.sym} 1020 2800 0 0 {name=CW25 value=\{wire_cap\}}
C {lab_pin.sym} 1020 2770 0 0 {name=l297 lab=NU3A}
C {lab_pin.sym} 1020 2830 0 0 {name=l298 lab=VSS}
T {wire load} 1035 2785 0 0 0.15 0.15 {}
C {cap.sym} 1480 2800 0 0 {name=CW26 value=\{wire_cap\}}
C {lab_pin.sym} 1480 2770 0 0 {name=l299 lab=NU3C}
C {lab_pin.sym} 1480 2830 0 0 {name=l300 lab=VSS}
T {wire load} 1495 2785 0 0 0.15 0.15 {}
C {cap.sym} 1940 2800 0 0 {name=CW27 value=\{wire_cap\}}
C {lab_pin.sym} 1940 2770 0 0 {name=l301 lab=NU4A}
C {lab_pin.sym} 1940 2830 0 0 {name=l302 lab=VSS}
T {wire load} 1955 2785 0 0 0.15 0.15 {}
C {cap.sym} 2400 2800 0 0 {name=CW28 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2770 0 0 {name=l303 lab=NU4C}
C {lab_pin.sym} 2400 2830 0 0 {name=l304 lab=VSS}
T {wire load} 2415 2785 0 0 0.15 0.15 {}
C {cap.sym} 100 3000 0 0 {name=CW29 value=\{wire_cap\}}
C {lab_pin.sym} 100 2970 0 0 {name=l305 lab=NU5A}
C {lab_pin.sym} 100 3030 0 0 {name=l306 lab=VSS}
T {wire load} 115 2985 0 0 0.15 0.15 {}
C {cap.sym} 560 3000 0 0 {name=CW30 value=\{wire_cap\}}
C {lab_pin.sym} 560 2970 0 0 {name=l307 lab=NU5C}
C {lab_pin.sym} 560 3030 0 0 {name=l308 lab=VSS}
T {wire load} 575 2985 0 0 0.15 0.15 {}
C {cap.sym} 1020 3000 0 0 {name=CW31 value=\{wire_cap\}}
C {lab_pin.sym} 1020 2970 0 0 {name=l309 lab=NX}
C {lab_pin.sym} 1020 3030 0 0 {name=l310 lab=VSS}
T {wire load} 1035 2985 0 0 0.15 0.15 {}
C {cap.sym} 1480 3000 0 0 {name=CW32 value=\{wire_cap\}}
C {lab_pin.sym} 1480 2970 0 0 {name=l311 lab=NXR}
C {lab_pin.sym} 1480 3030 0 0 {name=l312 lab=VSS}
T {wire load} 1495 2985 0 0 0.15 0.15 {}
C {cap.sym} 1940 3000 0 0 {name=CW33 value=\{wire_cap\}}
C {lab_pin.sym} 1940 2970 0 0 {name=l313 lab=UPA}
C {lab_pin.sym} 1940 3030 0 0 {name=l314 lab=VSS}
T {wire load} 1955 2985 0 0 0.15 0.15 {}
C {cap.sym} 2400 3000 0 0 {name=CW34 value=\{wire_cap\}}
C {lab_pin.sym} 2400 2970 0 0 {name=l315 lab=UPBG}
C {lab_pin.sym} 2400 3030 0 0 {name=l316 lab=VSS}
T {wire load} 2415 2985 0 0 0.15 0.15 {}
C {cap.sym} 100 3200 0 0 {name=CW35 value=\{wire_cap\}}
C {lab_pin.sym} 100 3170 0 0 {name=l317 lab=UPX}
C {lab_pin.sym} 100 3230 0 0 {name=l318 lab=VSS}
T {wire load} 115 3185 0 0 0.15 0.15 {}
C {pfet.sym} 560 3200 0 0 {name=N63 model=pmos_rvt l=20n nfin=40}
C {lab_pin.sym} 580 3170 0 1 {name=l319 lab=NRP}
C {lab_pin.sym} 540 3200 0 0 {name=l320 lab=VSS}
C {lab_pin.sym} 580 3230 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 580 3200 0 1 {name=l322 lab=VDD}
T {replica UP switch, held on: a copy of N15} 650 3185 0 0 0.15 0.15 {}
C {pfet.sym} 1020 3200 0 0 {name=N64 model=pmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1040 3170 0 1 {name=l323 lab=NRPC}
C {lab_pin.sym} 1000 3200 0 0 {name=l324 lab=PBIAS}
C {lab_pin.sym} 1040 3230 0 1 {name=l325 lab=NRP}
C {lab_pin.sym} 1040 3200 0 1 {name=l326 lab=VDD}
T {replica UP source, a copy of N16: its offset against N16 sets the window} 1110 3185 0 0 0.15 0.15 {}
C {pfet.sym} 1480 3200 0 0 {name=N65 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1500 3170 0 1 {name=l327 lab=VREP}
C {lab_pin.sym} 1460 3200 0 0 {name=l328 lab=PCAS}
C {lab_pin.sym} 1500 3230 0 1 {name=l329 lab=NRPC}
C {lab_pin.sym} 1500 3200 0 1 {name=l330 lab=VDD}
T {replica UP cascode, a copy of N17} 1570 3185 0 0 0.15 0.15 {}
C {nfet.sym} 1940 3200 0 0 {name=N66 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1960 3170 0 1 {name=l331 lab=VREP}
C {lab_pin.sym} 1920 3200 0 0 {name=l332 lab=NCAS}
C {lab_pin.sym} 1960 3230 0 1 {name=l333 lab=NRX}
C {lab_pin.sym} 1960 3200 0 1 {name=l334 lab=VSS}
T {replica DN cascode, a copy of N18} 2030 3185 0 0 0.15 0.15 {}
C {nfet.sym} 2400 3200 0 0 {name=N67 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 2420 3170 0 1 {name=l335 lab=NRX}
C {lab_pin.sym} 2380 3200 0 0 {name=l336 lab=NBIAS}
C {lab_pin.sym} 2420 3230 0 1 {name=l337 lab=NRN}
C {lab_pin.sym} 2420 3200 0 1 {name=l338 lab=VSS}
T {replica DN source, a copy of N19} 2490 3185 0 0 0.15 0.15 {}
C {nfet.sym} 100 3400 0 0 {name=N68 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 120 3370 0 1 {name=l339 lab=NRN}
C {lab_pin.sym} 80 3400 0 0 {name=l340 lab=VDD}
C {lab_pin.sym} 120 3430 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 120 3400 0 1 {name=l342 lab=VSS}
T {replica DN switch, held on} 190 3385 0 0 0.15 0.15 {}
C {nfet.sym} 560 3400 0 0 {name=N69 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 580 3370 0 1 {name=l343 lab=NRX}
C {lab_pin.sym} 540 3400 0 0 {name=l344 lab=VDD}
C {lab_pin.sym} 580 3430 0 1 {name=l345 lab=NRTD}
C {lab_pin.sym} 580 3400 0 1 {name=l346 lab=VSS}
T {fixed leg: steering switch held on, 16 fins against N55's 12; its lighter drop centres the nominal balance} 650 3385 0 0 0.15 0.15 {}
C {nfet.sym} 1020 3400 0 0 {name=N70 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 1040 3370 0 1 {name=l347 lab=NRTD}
C {lab_pin.sym} 1000 3400 0 0 {name=l348 lab=VDD}
C {lab_pin.sym} 1040 3430 0 1 {name=l349 lab=NRUC}
C {lab_pin.sym} 1040 3400 0 1 {name=l350 lab=VSS}
T {fixed leg: bit switch held on, a copy of N49} 1110 3385 0 0 0.15 0.15 {}
C {nfet.sym} 1480 3400 0 0 {name=N71 model=nmos_slvt l=600n nfin=64}
C {lab_pin.sym} 1500 3370 0 1 {name=l351 lab=NRUC}
C {lab_pin.sym} 1460 3400 0 0 {name=l352 lab=NTRIM}
C {lab_pin.sym} 1500 3430 0 1 {name=l353 lab=NRUA}
C {lab_pin.sym} 1500 3400 0 1 {name=l354 lab=VSS}
T {fixed leg equal to code 32: a copy of N47, never switched} 1570 3385 0 0 0.15 0.15 {}
C {nfet.sym} 1940 3400 0 0 {name=N72 model=nmos_slvt l=600n nfin=64}
C {lab_pin.sym} 1960 3370 0 1 {name=l355 lab=NRUA}
C {lab_pin.sym} 1920 3400 0 0 {name=l356 lab=NTRIM}
C {lab_pin.sym} 1960 3430 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 1960 3400 0 1 {name=l358 lab=VSS}
T {a copy of N48} 2030 3385 0 0 0.15 0.15 {}
C {nfet.sym} 2400 3400 0 0 {name=N73 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 2420 3370 0 1 {name=l359 lab=NAT}
C {lab_pin.sym} 2380 3400 0 0 {name=l360 lab=NBIAS}
C {lab_pin.sym} 2420 3430 0 1 {name=l361 lab=VSS}
C {lab_pin.sym} 2420 3400 0 1 {name=l362 lab=VSS}
T {amplifier tail from NBIAS, rvt 2 fins: low Vdsat keeps it saturated at 0.27 V} 2490 3385 0 0 0.15 0.15 {}
C {nfet.sym} 100 3600 0 0 {name=N74 model=nmos_slvt l=40n nfin=20}
C {lab_pin.sym} 120 3570 0 1 {name=l363 lab=NAD}
C {lab_pin.sym} 80 3600 0 0 {name=l364 lab=VREP}
C {lab_pin.sym} 120 3630 0 1 {name=l365 lab=NAT}
C {lab_pin.sym} 120 3600 0 1 {name=l366 lab=VSS}
T {input pair, 20 fins slvt: lifts NAT so the tail stays saturated at 0.27 V} 190 3585 0 0 0.15 0.15 {}
C {nfet.sym} 560 3600 0 0 {name=N75 model=nmos_slvt l=40n nfin=20}
C {lab_pin.sym} 580 3570 0 1 {name=l367 lab=PBIAS}
C {lab_pin.sym} 540 3600 0 0 {name=l368 lab=OUT}
C {lab_pin.sym} 580 3630 0 1 {name=l369 lab=NAT}
C {lab_pin.sym} 580 3600 0 1 {name=l370 lab=VSS}
T {second input, gate only on OUT} 650 3585 0 0 0.15 0.15 {}
C {pfet.sym} 1020 3600 0 0 {name=N76 model=pmos_lvt l=200n nfin=32}
C {lab_pin.sym} 1040 3570 0 1 {name=l371 lab=NAD}
C {lab_pin.sym} 1000 3600 0 0 {name=l372 lab=NAD}
C {lab_pin.sym} 1040 3630 0 1 {name=l373 lab=VDD}
C {lab_pin.sym} 1040 3600 0 1 {name=l374 lab=VDD}
T {load diode, 32 fins lvt, 200n: half the offset of 8 fins, and NAD within 45 mV of PBIAS} 1110 3585 0 0 0.15 0.15 {}
C {pfet.sym} 1480 3600 0 0 {name=N77 model=pmos_lvt l=200n nfin=32}
C {lab_pin.sym} 1500 3570 0 1 {name=l375 lab=PBIAS}
C {lab_pin.sym} 1460 3600 0 0 {name=l376 lab=NAD}
C {lab_pin.sym} 1500 3630 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 1500 3600 0 1 {name=l378 lab=VDD}
T {load mirror drives PBIAS} 1570 3585 0 0 0.15 0.15 {}
C {cap.sym} 1940 3600 0 0 {name=CW36 value=\{wire_cap\}}
C {lab_pin.sym} 1940 3570 0 0 {name=l379 lab=NRP}
C {lab_pin.sym} 1940 3630 0 0 {name=l380 lab=VSS}
T {wire load} 1955 3585 0 0 0.15 0.15 {}
C {cap.sym} 2400 3600 0 0 {name=CW37 value=\{wire_cap\}}
C {lab_pin.sym} 2400 3570 0 0 {name=l381 lab=NRPC}
C {lab_pin.sym} 2400 3630 0 0 {name=l382 lab=VSS}
T {wire load} 2415 3585 0 0 0.15 0.15 {}
C {cap.sym} 100 3800 0 0 {name=CW38 value=\{wire_cap\}}
C {lab_pin.sym} 100 3770 0 0 {name=l383 lab=VREP}
C {lab_pin.sym} 100 3830 0 0 {name=l384 lab=VSS}
T {wire load} 115 3785 0 0 0.15 0.15 {}
C {cap.sym} 560 3800 0 0 {name=CW39 value=\{wire_cap\}}
C {lab_pin.sym} 560 3770 0 0 {name=l385 lab=NRX}
C {lab_pin.sym} 560 3830 0 0 {name=l386 lab=VSS}
T {wire load} 575 3785 0 0 0.15 0.15 {}
C {cap.sym} 1020 3800 0 0 {name=CW40 value=\{wire_cap\}}
C {lab_pin.sym} 1020 3770 0 0 {name=l387 lab=NRN}
C {lab_pin.sym} 1020 3830 0 0 {name=l388 lab=VSS}
T {wire load} 1035 3785 0 0 0.15 0.15 {}
C {cap.sym} 1480 3800 0 0 {name=CW41 value=\{wire_cap\}}
C {lab_pin.sym} 1480 3770 0 0 {name=l389 lab=NRTD}
C {lab_pin.sym} 1480 3830 0 0 {name=l390 lab=VSS}
T {wire load} 1495 3785 0 0 0.15 0.15 {}
C {cap.sym} 1940 3800 0 0 {name=CW42 value=\{wire_cap\}}
C {lab_pin.sym} 1940 3770 0 0 {name=l391 lab=NRUC}
C {lab_pin.sym} 1940 3830 0 0 {name=l392 lab=VSS}
T {wire load} 1955 3785 0 0 0.15 0.15 {}
C {cap.sym} 2400 3800 0 0 {name=CW43 value=\{wire_cap\}}
C {lab_pin.sym} 2400 3770 0 0 {name=l393 lab=NRUA}
C {lab_pin.sym} 2400 3830 0 0 {name=l394 lab=VSS}
T {wire load} 2415 3785 0 0 0.15 0.15 {}
C {cap.sym} 100 4000 0 0 {name=CW44 value=\{wire_cap\}}
C {lab_pin.sym} 100 3970 0 0 {name=l395 lab=NAT}
C {lab_pin.sym} 100 4030 0 0 {name=l396 lab=VSS}
T {wire load} 115 3985 0 0 0.15 0.15 {}
C {cap.sym} 560 4000 0 0 {name=CW45 value=\{wire_cap\}}
C {lab_pin.sym} 560 3970 0 0 {name=l397 lab=NAD}
C {lab_pin.sym} 560 4030 0 0 {name=l398 lab=VSS}
T {wire load} 575 3985 0 0 0.15 0.15 {}
C {nfet.sym} 1020 4000 0 0 {name=N78 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1040 3970 0 1 {name=l399 lab=NTGX}
C {lab_pin.sym} 1000 4000 0 0 {name=l400 lab=NBIAS}
C {lab_pin.sym} 1040 4030 0 1 {name=l401 lab=NTGS}
C {lab_pin.sym} 1040 4000 0 1 {name=l402 lab=VSS}
T {a quarter of the DN source N19} 1110 3985 0 0 0.15 0.15 {}
C {nfet.sym} 1480 4000 0 0 {name=N79 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1500 3970 0 1 {name=l403 lab=NTGS}
C {lab_pin.sym} 1460 4000 0 0 {name=l404 lab=VDD}
C {lab_pin.sym} 1500 4030 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 1500 4000 0 1 {name=l406 lab=VSS}
T {a quarter of the DN switch, held on} 1570 3985 0 0 0.15 0.15 {}
C {nfet.sym} 1940 4000 0 0 {name=N80 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1960 3970 0 1 {name=l407 lab=NTG}
C {lab_pin.sym} 1920 4000 0 0 {name=l408 lab=NCAS}
C {lab_pin.sym} 1960 4030 0 1 {name=l409 lab=NTGX}
C {lab_pin.sym} 1960 4000 0 1 {name=l410 lab=VSS}
T {a quarter of the DN cascode} 2030 3985 0 0 0.15 0.15 {}
C {pfet.sym} 2400 4000 0 0 {name=N81 model=pmos_slvt l=100n nfin=6}
C {lab_pin.sym} 2420 3970 0 1 {name=l411 lab=NTG}
C {lab_pin.sym} 2380 4000 0 0 {name=l412 lab=NTG}
C {lab_pin.sym} 2420 4030 0 1 {name=l413 lab=NTP}
C {lab_pin.sym} 2420 4000 0 1 {name=l414 lab=VDD}
T {diode shares the source of N26} 2490 3985 0 0 0.15 0.15 {}
C {cap.sym} 100 4200 0 0 {name=CW46 value=\{wire_cap\}}
C {lab_pin.sym} 100 4170 0 0 {name=l415 lab=NTG}
C {lab_pin.sym} 100 4230 0 0 {name=l416 lab=VSS}
T {wire load} 115 4185 0 0 0.15 0.15 {}
C {cap.sym} 560 4200 0 0 {name=CW47 value=\{wire_cap\}}
C {lab_pin.sym} 560 4170 0 0 {name=l417 lab=NTGX}
C {lab_pin.sym} 560 4230 0 0 {name=l418 lab=VSS}
T {wire load} 575 4185 0 0 0.15 0.15 {}
C {cap.sym} 1020 4200 0 0 {name=CW48 value=\{wire_cap\}}
C {lab_pin.sym} 1020 4170 0 0 {name=l419 lab=NTGS}
C {lab_pin.sym} 1020 4230 0 0 {name=l420 lab=VSS}
T {wire load} 1035 4185 0 0 0.15 0.15 {}
C {cap.sym} 1480 4200 0 0 {name=CC1 value=\{150f*cap_scale\}}
C {lab_pin.sym} 1480 4170 0 0 {name=l421 lab=PBIAS}
C {lab_pin.sym} 1480 4230 0 0 {name=l422 lab=VREP}
T {Miller capacitor, 150 fF: the full-size replica keeps 70 degrees or more, and the step settles within 12 ns at ss} 1495 4185 0 0 0.15 0.15 {}
C {nfet.sym} 1940 4200 0 0 {name=N82 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1960 4170 0 1 {name=l423 lab=VSS}
C {lab_pin.sym} 1920 4200 0 0 {name=l424 lab=DNG}
C {lab_pin.sym} 1960 4230 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 1960 4200 0 1 {name=l426 lab=VSS}
T {4 fins of gate on DNG: with both steering switches, delays both DN edges to meet UP's} 2030 4185 0 0 0.15 0.15 {}
C {cap.sym} 2400 4200 0 0 {name=CK1 value=\{0.2f*cap_scale\}}
C {lab_pin.sym} 2400 4170 0 0 {name=l427 lab=UPBG}
C {lab_pin.sym} 2400 4230 0 0 {name=l428 lab=PBIAS}
T {0.2 fF from UPBG: cancels part of the PBIAS kick of NodeP through N16} 2415 4185 0 0 0.15 0.15 {}
C {nfet.sym} 100 4400 0 0 {name=N83 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 120 4370 0 1 {name=l429 lab=NX}
C {lab_pin.sym} 80 4400 0 0 {name=l430 lab=DNG}
C {lab_pin.sym} 120 4430 0 1 {name=l431 lab=NTL}
C {lab_pin.sym} 120 4400 0 1 {name=l432 lab=VSS}
T {12 fins: steers bits 0 to 4 into NX, the same density as N55 at codes 31 and 32} 190 4385 0 0 0.15 0.15 {}
C {nfet.sym} 560 4400 0 0 {name=N84 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 580 4370 0 1 {name=l433 lab=NDUMP}
C {lab_pin.sym} 540 4400 0 0 {name=l434 lab=DNA}
C {lab_pin.sym} 580 4430 0 1 {name=l435 lab=NTL}
C {lab_pin.sym} 580 4400 0 1 {name=l436 lab=VSS}
T {5 fins: dumps bits 0 to 4, as N56 does bit 5} 650 4385 0 0 0.15 0.15 {}
C {cap.sym} 1020 4400 0 0 {name=CW49 value=\{wire_cap\}}
C {lab_pin.sym} 1020 4370 0 0 {name=l437 lab=NTL}
C {lab_pin.sym} 1020 4430 0 0 {name=l438 lab=VSS}
T {wire load} 1035 4385 0 0 0.15 0.15 {}
