v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc4.sch    True-single-phase-clock divide by 4} -400 -520 0 0 0.3 0.3 {}
T {Two TSPC divide-by-2 stages. Each is a positive-edge flop whose output node feeds its own D.} -400 -480 0 0 0.2 0.2 {}
T {The first stage runs at up to 9 GHz, so its devices are lvt with two fins.} -400 -455 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=CK}
C {opin.sym} -560 -210 0 0 {name=p4 lab=Q}
C {pfet.sym} 0 -300 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=S1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=H}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {2 fins: each node settles within half of a 9 GHz cycle} -20 -258 0 0 0.15 0.15 {}
C {pfet.sym} 0 -140 0 0 {name=NP21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=A1}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=S1}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VDD}
T {2 fins: each node settles within half of a 9 GHz cycle} -20 -98 0 0 0.15 0.15 {}
C {nfet.sym} 0 20 0 0 {name=NN11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=A1}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=H}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
T {2 fins: each node settles within half of a 9 GHz cycle} -20 62 0 0 0.15 0.15 {}
C {pfet.sym} 0 180 0 0 {name=NP31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=B1}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VDD}
T {2 fins: each node settles within half of a 9 GHz cycle} -20 222 0 0 0.15 0.15 {}
C {nfet.sym} 0 340 0 0 {name=NN21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=B1}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=A1}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=T1}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=VSS}
T {2 fins: each node settles within half of a 9 GHz cycle} -20 382 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=NN31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=T1}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VSS}
T {2 fins: each node settles within half of a 9 GHz cycle} -20 542 0 0 0.15 0.15 {}
C {pfet.sym} 460 -300 0 0 {name=NP41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -330 0 1 {name=l25 lab=H}
C {lab_pin.sym} 440 -300 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 480 -270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 480 -300 0 1 {name=l28 lab=VDD}
T {2 fins: each node settles within half of a 9 GHz cycle} 440 -258 0 0 0.15 0.15 {}
C {nfet.sym} 460 -140 0 0 {name=NN41 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -170 0 1 {name=l29 lab=H}
C {lab_pin.sym} 440 -140 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 480 -110 0 1 {name=l31 lab=U1}
C {lab_pin.sym} 480 -140 0 1 {name=l32 lab=VSS}
T {2 fins: each node settles within half of a 9 GHz cycle} 440 -98 0 0 0.15 0.15 {}
C {nfet.sym} 460 20 0 0 {name=NN51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -10 0 1 {name=l33 lab=U1}
C {lab_pin.sym} 440 20 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 480 50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 480 20 0 1 {name=l36 lab=VSS}
T {2 fins: each node settles within half of a 9 GHz cycle} 440 62 0 0 0.15 0.15 {}
C {nfet.sym} 460 180 0 0 {name=NN6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 150 0 1 {name=l37 lab=CK2}
C {lab_pin.sym} 440 180 0 0 {name=l38 lab=H}
C {lab_pin.sym} 480 210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 480 180 0 1 {name=l40 lab=VSS}
T {2 fins: isolates H from the second stage's clock load} 440 222 0 0 0.15 0.15 {}
C {pfet.sym} 460 340 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 310 0 1 {name=l41 lab=CK2}
C {lab_pin.sym} 440 340 0 0 {name=l42 lab=H}
C {lab_pin.sym} 480 370 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 480 340 0 1 {name=l44 lab=VDD}
T {2 fins: matches NN6} 440 382 0 0 0.15 0.15 {}
C {pfet.sym} 460 500 0 0 {name=NP12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 470 0 1 {name=l45 lab=S2}
C {lab_pin.sym} 440 500 0 0 {name=l46 lab=G}
C {lab_pin.sym} 480 530 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 480 500 0 1 {name=l48 lab=VDD}
T {1 fin: runs at half the input rate} 440 542 0 0 0.15 0.15 {}
C {pfet.sym} 920 -300 0 0 {name=NP22 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 -330 0 1 {name=l49 lab=A2}
C {lab_pin.sym} 900 -300 0 0 {name=l50 lab=CK2}
C {lab_pin.sym} 940 -270 0 1 {name=l51 lab=S2}
C {lab_pin.sym} 940 -300 0 1 {name=l52 lab=VDD}
T {1 fin: runs at half the input rate} 900 -258 0 0 0.15 0.15 {}
C {nfet.sym} 920 -140 0 0 {name=NN12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 -170 0 1 {name=l53 lab=A2}
C {lab_pin.sym} 900 -140 0 0 {name=l54 lab=G}
C {lab_pin.sym} 940 -110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 940 -140 0 1 {name=l56 lab=VSS}
T {1 fin: runs at half the input rate} 900 -98 0 0 0.15 0.15 {}
C {pfet.sym} 920 20 0 0 {name=NP32 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 -10 0 1 {name=l57 lab=B2}
C {lab_pin.sym} 900 20 0 0 {name=l58 lab=CK2}
C {lab_pin.sym} 940 50 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 940 20 0 1 {name=l60 lab=VDD}
T {1 fin: runs at half the input rate} 900 62 0 0 0.15 0.15 {}
C {nfet.sym} 920 180 0 0 {name=NN22 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 150 0 1 {name=l61 lab=B2}
C {lab_pin.sym} 900 180 0 0 {name=l62 lab=A2}
C {lab_pin.sym} 940 210 0 1 {name=l63 lab=T2}
C {lab_pin.sym} 940 180 0 1 {name=l64 lab=VSS}
T {1 fin: runs at half the input rate} 900 222 0 0 0.15 0.15 {}
C {nfet.sym} 920 340 0 0 {name=NN32 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 310 0 1 {name=l65 lab=T2}
C {lab_pin.sym} 900 340 0 0 {name=l66 lab=CK2}
C {lab_pin.sym} 940 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 940 340 0 1 {name=l68 lab=VSS}
T {1 fin: runs at half the input rate} 900 382 0 0 0.15 0.15 {}
C {pfet.sym} 920 500 0 0 {name=NP42 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 470 0 1 {name=l69 lab=G}
C {lab_pin.sym} 900 500 0 0 {name=l70 lab=B2}
C {lab_pin.sym} 940 530 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 940 500 0 1 {name=l72 lab=VDD}
T {1 fin: runs at half the input rate} 900 542 0 0 0.15 0.15 {}
C {nfet.sym} 1380 -300 0 0 {name=NN42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l73 lab=G}
C {lab_pin.sym} 1360 -300 0 0 {name=l74 lab=CK2}
C {lab_pin.sym} 1400 -270 0 1 {name=l75 lab=U2}
C {lab_pin.sym} 1400 -300 0 1 {name=l76 lab=VSS}
T {1 fin: runs at half the input rate} 1360 -258 0 0 0.15 0.15 {}
C {nfet.sym} 1380 -140 0 0 {name=NN52 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -170 0 1 {name=l77 lab=U2}
C {lab_pin.sym} 1360 -140 0 0 {name=l78 lab=B2}
C {lab_pin.sym} 1400 -110 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1400 -140 0 1 {name=l80 lab=VSS}
T {1 fin: runs at half the input rate} 1360 -98 0 0 0.15 0.15 {}
C {nfet.sym} 1380 20 0 0 {name=NN7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1400 -10 0 1 {name=l81 lab=Q}
C {lab_pin.sym} 1360 20 0 0 {name=l82 lab=G}
C {lab_pin.sym} 1400 50 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1400 20 0 1 {name=l84 lab=VSS}
T {3 fins: div456 CK is 18 gate fins} 1360 62 0 0 0.15 0.15 {}
C {pfet.sym} 1380 180 0 0 {name=NP7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1400 150 0 1 {name=l85 lab=Q}
C {lab_pin.sym} 1360 180 0 0 {name=l86 lab=G}
C {lab_pin.sym} 1400 210 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1400 180 0 1 {name=l88 lab=VDD}
T {3 fins: matches NN7} 1360 222 0 0 0.15 0.15 {}
C {cap.sym} 1840 -300 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 1840 -330 0 0 {name=l89 lab=S1}
C {lab_pin.sym} 1840 -270 0 0 {name=l90 lab=VSS}
T {wire load} 1855 -320 0 0 0.15 0.15 {}
C {cap.sym} 1840 -140 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 1840 -170 0 0 {name=l91 lab=H}
C {lab_pin.sym} 1840 -110 0 0 {name=l92 lab=VSS}
T {wire load} 1855 -160 0 0 0.15 0.15 {}
C {cap.sym} 1840 20 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 1840 -10 0 0 {name=l93 lab=A1}
C {lab_pin.sym} 1840 50 0 0 {name=l94 lab=VSS}
T {wire load} 1855 0 0 0 0.15 0.15 {}
C {cap.sym} 1840 180 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 1840 150 0 0 {name=l95 lab=B1}
C {lab_pin.sym} 1840 210 0 0 {name=l96 lab=VSS}
T {wire load} 1855 160 0 0 0.15 0.15 {}
C {cap.sym} 1840 340 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 1840 310 0 0 {name=l97 lab=T1}
C {lab_pin.sym} 1840 370 0 0 {name=l98 lab=VSS}
T {wire load} 1855 320 0 0 0.15 0.15 {}
C {cap.sym} 1840 500 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 1840 470 0 0 {name=l99 lab=U1}
C {lab_pin.sym} 1840 530 0 0 {name=l100 lab=VSS}
T {wire load} 1855 480 0 0 0.15 0.15 {}
C {cap.sym} 2060 -300 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 2060 -330 0 0 {name=l101 lab=CK2}
C {lab_pin.sym} 2060 -270 0 0 {name=l102 lab=VSS}
T {wire load} 2075 -320 0 0 0.15 0.15 {}
C {cap.sym} 2060 -140 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 2060 -170 0 0 {name=l103 lab=S2}
C {lab_pin.sym} 2060 -110 0 0 {name=l104 lab=VSS}
T {wire load} 2075 -160 0 0 0.15 0.15 {}
C {cap.sym} 2060 20 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 2060 -10 0 0 {name=l105 lab=G}
C {lab_pin.sym} 2060 50 0 0 {name=l106 lab=VSS}
T {wire load} 2075 0 0 0 0.15 0.15 {}
C {cap.sym} 2060 180 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 2060 150 0 0 {name=l107 lab=A2}
C {lab_pin.sym} 2060 210 0 0 {name=l108 lab=VSS}
T {wire load} 2075 160 0 0 0.15 0.15 {}
C {cap.sym} 2060 340 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 2060 310 0 0 {name=l109 lab=B2}
C {lab_pin.sym} 2060 370 0 0 {name=l110 lab=VSS}
T {wire load} 2075 320 0 0 0.15 0.15 {}
C {cap.sym} 2060 500 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 2060 470 0 0 {name=l111 lab=T2}
C {lab_pin.sym} 2060 530 0 0 {name=l112 lab=VSS}
T {wire load} 2075 480 0 0 0.15 0.15 {}
C {cap.sym} 2280 -300 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 2280 -330 0 0 {name=l113 lab=U2}
C {lab_pin.sym} 2280 -270 0 0 {name=l114 lab=VSS}
T {wire load} 2295 -320 0 0 0.15 0.15 {}
