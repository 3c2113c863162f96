v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div456.sch    Static divide by 4, 5 or 6} -400 -520 0 0 0.3 0.3 {}
T {Three static transmission-gate flops A, B and C form a shift register, and FB is A.} -400 -480 0 0 0.2 0.2 {}
T {DA = NOT(B (NOT S1 + NOT A) + C (S0 + S1)) gives 4, 5 and 6 for S1 S0 = 00, 01 and 10 (11 acts as 10).} -400 -455 0 0 0.2 0.2 {}
T {The term B NOT A in divide by 6 breaks the Johnson counter's 010/101 loop, so every mode starts from any state.} -400 -430 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=CK}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=S0}
C {ipin.sym} -560 -180 0 0 {name=p5 lab=S1}
C {opin.sym} -560 -150 0 0 {name=p6 lab=FB}
C {nfet.sym} 0 -300 0 0 {name=NNK model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=CKB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {3 fins: twelve gate fins, CKB lags CK by under 6 ps} -20 -258 0 0 0.15 0.15 {}
C {pfet.sym} 0 -140 0 0 {name=NPK model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VDD}
T {3 fins: matches NNK} -20 -98 0 0 0.15 0.15 {}
C {nfet.sym} 0 20 0 0 {name=NNZ model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=S1B}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
T {1 fin: static select} -20 62 0 0 0.15 0.15 {}
C {pfet.sym} 0 180 0 0 {name=NPZ model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=S1B}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VDD}
T {1 fin: static select} -20 222 0 0 0.15 0.15 {}
C {nfet.sym} 0 340 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=DA}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=VSS}
T {1 fin: next-state gate, a 444 ps cycle leaves ample time} -20 382 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=N1}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=S1B}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VSS}
T {1 fin: B term enabled in divide by 4 and 5} -20 542 0 0 0.15 0.15 {}
C {nfet.sym} 460 -300 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -330 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 440 -300 0 0 {name=l26 lab=SA}
C {lab_pin.sym} 480 -270 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 480 -300 0 1 {name=l28 lab=VSS}
T {1 fin: B NOT A term, the divide-by-6 start-up fix} 440 -258 0 0 0.15 0.15 {}
C {nfet.sym} 460 -140 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -170 0 1 {name=l29 lab=DA}
C {lab_pin.sym} 440 -140 0 0 {name=l30 lab=QC}
C {lab_pin.sym} 480 -110 0 1 {name=l31 lab=N2}
C {lab_pin.sym} 480 -140 0 1 {name=l32 lab=VSS}
T {1 fin: next-state gate} 440 -98 0 0 0.15 0.15 {}
C {nfet.sym} 460 20 0 0 {name=NNC2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -10 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 440 20 0 0 {name=l34 lab=S0}
C {lab_pin.sym} 480 50 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 480 20 0 1 {name=l36 lab=VSS}
T {1 fin: C term enabled in divide by 5} 440 62 0 0 0.15 0.15 {}
C {nfet.sym} 460 180 0 0 {name=NNC3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 150 0 1 {name=l37 lab=N2}
C {lab_pin.sym} 440 180 0 0 {name=l38 lab=S1}
C {lab_pin.sym} 480 210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 480 180 0 1 {name=l40 lab=VSS}
T {1 fin: C term enabled in divide by 6} 440 222 0 0 0.15 0.15 {}
C {pfet.sym} 460 340 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 310 0 1 {name=l41 lab=N3}
C {lab_pin.sym} 440 340 0 0 {name=l42 lab=QC}
C {lab_pin.sym} 480 370 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 480 340 0 1 {name=l44 lab=VDD}
T {2 fins: four-high pull-up stack} 440 382 0 0 0.15 0.15 {}
C {pfet.sym} 460 500 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 470 0 1 {name=l45 lab=N4}
C {lab_pin.sym} 440 500 0 0 {name=l46 lab=S0}
C {lab_pin.sym} 480 530 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 480 500 0 1 {name=l48 lab=VDD}
T {2 fins: four-high pull-up stack} 440 542 0 0 0.15 0.15 {}
C {pfet.sym} 920 -300 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -330 0 1 {name=l49 lab=N3}
C {lab_pin.sym} 900 -300 0 0 {name=l50 lab=S1}
C {lab_pin.sym} 940 -270 0 1 {name=l51 lab=N4}
C {lab_pin.sym} 940 -300 0 1 {name=l52 lab=VDD}
T {2 fins: four-high pull-up stack} 900 -258 0 0 0.15 0.15 {}
C {pfet.sym} 920 -140 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -170 0 1 {name=l53 lab=DA}
C {lab_pin.sym} 900 -140 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 940 -110 0 1 {name=l55 lab=N3}
C {lab_pin.sym} 940 -140 0 1 {name=l56 lab=VDD}
T {2 fins: four-high pull-up stack} 900 -98 0 0 0.15 0.15 {}
C {pfet.sym} 920 20 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -10 0 1 {name=l57 lab=N5}
C {lab_pin.sym} 900 20 0 0 {name=l58 lab=S1B}
C {lab_pin.sym} 940 50 0 1 {name=l59 lab=N3}
C {lab_pin.sym} 940 20 0 1 {name=l60 lab=VDD}
T {2 fins: four-high pull-up stack} 900 62 0 0 0.15 0.15 {}
C {pfet.sym} 920 180 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 150 0 1 {name=l61 lab=DA}
C {lab_pin.sym} 900 180 0 0 {name=l62 lab=SA}
C {lab_pin.sym} 940 210 0 1 {name=l63 lab=N5}
C {lab_pin.sym} 940 180 0 1 {name=l64 lab=VDD}
T {2 fins: four-high pull-up stack} 900 222 0 0 0.15 0.15 {}
C {nfet.sym} 920 340 0 0 {name=NNMA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 310 0 1 {name=l65 lab=MA}
C {lab_pin.sym} 900 340 0 0 {name=l66 lab=CKB}
C {lab_pin.sym} 940 370 0 1 {name=l67 lab=DA}
C {lab_pin.sym} 940 340 0 1 {name=l68 lab=VSS}
T {1 fin: master input gate, open while CK is low} 900 382 0 0 0.15 0.15 {}
C {pfet.sym} 920 500 0 0 {name=NPMA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 470 0 1 {name=l69 lab=MA}
C {lab_pin.sym} 900 500 0 0 {name=l70 lab=CK}
C {lab_pin.sym} 940 530 0 1 {name=l71 lab=DA}
C {lab_pin.sym} 940 500 0 1 {name=l72 lab=VDD}
T {1 fin: pairs with NNMA} 900 542 0 0 0.15 0.15 {}
C {nfet.sym} 1380 -300 0 0 {name=NNIA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -330 0 1 {name=l73 lab=MBA}
C {lab_pin.sym} 1360 -300 0 0 {name=l74 lab=MA}
C {lab_pin.sym} 1400 -270 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1400 -300 0 1 {name=l76 lab=VSS}
T {1 fin: master inverter, drives one gate} 1360 -258 0 0 0.15 0.15 {}
C {pfet.sym} 1380 -140 0 0 {name=NPIA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -170 0 1 {name=l77 lab=MBA}
C {lab_pin.sym} 1360 -140 0 0 {name=l78 lab=MA}
C {lab_pin.sym} 1400 -110 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1400 -140 0 1 {name=l80 lab=VDD}
T {1 fin: master inverter} 1360 -98 0 0 0.15 0.15 {}
C {nfet.sym} 1380 20 0 0 {name=NNFA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 -10 0 1 {name=l81 lab=MFA}
C {lab_pin.sym} 1360 20 0 0 {name=l82 lab=MBA}
C {lab_pin.sym} 1400 50 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1400 20 0 1 {name=l84 lab=VSS}
T {1 fin: master feedback inverter} 1360 62 0 0 0.15 0.15 {}
C {pfet.sym} 1380 180 0 0 {name=NPFA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 150 0 1 {name=l85 lab=MFA}
C {lab_pin.sym} 1360 180 0 0 {name=l86 lab=MBA}
C {lab_pin.sym} 1400 210 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1400 180 0 1 {name=l88 lab=VDD}
T {1 fin: master feedback inverter} 1360 222 0 0 0.15 0.15 {}
C {nfet.sym} 1380 340 0 0 {name=NNGA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 310 0 1 {name=l89 lab=MA}
C {lab_pin.sym} 1360 340 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 1400 370 0 1 {name=l91 lab=MFA}
C {lab_pin.sym} 1400 340 0 1 {name=l92 lab=VSS}
T {1 fin: closes the master loop while CK is high} 1360 382 0 0 0.15 0.15 {}
C {pfet.sym} 1380 500 0 0 {name=NPGA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 470 0 1 {name=l93 lab=MA}
C {lab_pin.sym} 1360 500 0 0 {name=l94 lab=CKB}
C {lab_pin.sym} 1400 530 0 1 {name=l95 lab=MFA}
C {lab_pin.sym} 1400 500 0 1 {name=l96 lab=VDD}
T {1 fin: pairs with NNGA} 1360 542 0 0 0.15 0.15 {}
C {nfet.sym} 1840 -300 0 0 {name=NNSA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 -330 0 1 {name=l97 lab=SA}
C {lab_pin.sym} 1820 -300 0 0 {name=l98 lab=CK}
C {lab_pin.sym} 1860 -270 0 1 {name=l99 lab=MBA}
C {lab_pin.sym} 1860 -300 0 1 {name=l100 lab=VSS}
T {1 fin: slave input gate, open while CK is high} 1820 -258 0 0 0.15 0.15 {}
C {pfet.sym} 1840 -140 0 0 {name=NPSA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 -170 0 1 {name=l101 lab=SA}
C {lab_pin.sym} 1820 -140 0 0 {name=l102 lab=CKB}
C {lab_pin.sym} 1860 -110 0 1 {name=l103 lab=MBA}
C {lab_pin.sym} 1860 -140 0 1 {name=l104 lab=VDD}
T {1 fin: pairs with NNSA} 1820 -98 0 0 0.15 0.15 {}
C {nfet.sym} 1840 20 0 0 {name=NNOA model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1860 -10 0 1 {name=l105 lab=FB}
C {lab_pin.sym} 1820 20 0 0 {name=l106 lab=SA}
C {lab_pin.sym} 1860 50 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1860 20 0 1 {name=l108 lab=VSS}
T {4 fins: FB drives pfd FB, arbiter FB and FBCLK, about 3 fF} 1820 62 0 0 0.15 0.15 {}
C {pfet.sym} 1840 180 0 0 {name=NPOA model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1860 150 0 1 {name=l109 lab=FB}
C {lab_pin.sym} 1820 180 0 0 {name=l110 lab=SA}
C {lab_pin.sym} 1860 210 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1860 180 0 1 {name=l112 lab=VDD}
T {4 fins: FB drives pfd FB, arbiter FB and FBCLK, about 3 fF} 1820 222 0 0 0.15 0.15 {}
C {nfet.sym} 1840 340 0 0 {name=NNRA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 310 0 1 {name=l113 lab=SFA}
C {lab_pin.sym} 1820 340 0 0 {name=l114 lab=FB}
C {lab_pin.sym} 1860 370 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1860 340 0 1 {name=l116 lab=VSS}
T {1 fin: slave feedback inverter} 1820 382 0 0 0.15 0.15 {}
C {pfet.sym} 1840 500 0 0 {name=NPRA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 470 0 1 {name=l117 lab=SFA}
C {lab_pin.sym} 1820 500 0 0 {name=l118 lab=FB}
C {lab_pin.sym} 1860 530 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1860 500 0 1 {name=l120 lab=VDD}
T {1 fin: slave feedback inverter} 1820 542 0 0 0.15 0.15 {}
C {nfet.sym} 2300 -300 0 0 {name=NNTA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -330 0 1 {name=l121 lab=SA}
C {lab_pin.sym} 2280 -300 0 0 {name=l122 lab=CKB}
C {lab_pin.sym} 2320 -270 0 1 {name=l123 lab=SFA}
C {lab_pin.sym} 2320 -300 0 1 {name=l124 lab=VSS}
T {1 fin: closes the slave loop while CK is low} 2280 -258 0 0 0.15 0.15 {}
C {pfet.sym} 2300 -140 0 0 {name=NPTA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -170 0 1 {name=l125 lab=SA}
C {lab_pin.sym} 2280 -140 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 2320 -110 0 1 {name=l127 lab=SFA}
C {lab_pin.sym} 2320 -140 0 1 {name=l128 lab=VDD}
T {1 fin: pairs with NNTA} 2280 -98 0 0 0.15 0.15 {}
C {nfet.sym} 2300 20 0 0 {name=NNMB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 -10 0 1 {name=l129 lab=MB}
C {lab_pin.sym} 2280 20 0 0 {name=l130 lab=CKB}
C {lab_pin.sym} 2320 50 0 1 {name=l131 lab=FB}
C {lab_pin.sym} 2320 20 0 1 {name=l132 lab=VSS}
T {1 fin: master input gate, open while CK is low} 2280 62 0 0 0.15 0.15 {}
C {pfet.sym} 2300 180 0 0 {name=NPMB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 150 0 1 {name=l133 lab=MB}
C {lab_pin.sym} 2280 180 0 0 {name=l134 lab=CK}
C {lab_pin.sym} 2320 210 0 1 {name=l135 lab=FB}
C {lab_pin.sym} 2320 180 0 1 {name=l136 lab=VDD}
T {1 fin: pairs with NNMB} 2280 222 0 0 0.15 0.15 {}
C {nfet.sym} 2300 340 0 0 {name=NNIB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 310 0 1 {name=l137 lab=MBB}
C {lab_pin.sym} 2280 340 0 0 {name=l138 lab=MB}
C {lab_pin.sym} 2320 370 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2320 340 0 1 {name=l140 lab=VSS}
T {1 fin: master inverter, drives one gate} 2280 382 0 0 0.15 0.15 {}
C {pfet.sym} 2300 500 0 0 {name=NPIB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2320 470 0 1 {name=l141 lab=MBB}
C {lab_pin.sym} 2280 500 0 0 {name=l142 lab=MB}
C {lab_pin.sym} 2320 530 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2320 500 0 1 {name=l144 lab=VDD}
T {1 fin: master inverter} 2280 542 0 0 0.15 0.15 {}
C {nfet.sym} 2760 -300 0 0 {name=NNFB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 -330 0 1 {name=l145 lab=MFB}
C {lab_pin.sym} 2740 -300 0 0 {name=l146 lab=MBB}
C {lab_pin.sym} 2780 -270 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2780 -300 0 1 {name=l148 lab=VSS}
T {1 fin: master feedback inverter} 2740 -258 0 0 0.15 0.15 {}
C {pfet.sym} 2760 -140 0 0 {name=NPFB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 -170 0 1 {name=l149 lab=MFB}
C {lab_pin.sym} 2740 -140 0 0 {name=l150 lab=MBB}
C {lab_pin.sym} 2780 -110 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 2780 -140 0 1 {name=l152 lab=VDD}
T {1 fin: master feedback inverter} 2740 -98 0 0 0.15 0.15 {}
C {nfet.sym} 2760 20 0 0 {name=NNGB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 -10 0 1 {name=l153 lab=MB}
C {lab_pin.sym} 2740 20 0 0 {name=l154 lab=CK}
C {lab_pin.sym} 2780 50 0 1 {name=l155 lab=MFB}
C {lab_pin.sym} 2780 20 0 1 {name=l156 lab=VSS}
T {1 fin: closes the master loop while CK is high} 2740 62 0 0 0.15 0.15 {}
C {pfet.sym} 2760 180 0 0 {name=NPGB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 150 0 1 {name=l157 lab=MB}
C {lab_pin.sym} 2740 180 0 0 {name=l158 lab=CKB}
C {lab_pin.sym} 2780 210 0 1 {name=l159 lab=MFB}
C {lab_pin.sym} 2780 180 0 1 {name=l160 lab=VDD}
T {1 fin: pairs with NNGB} 2740 222 0 0 0.15 0.15 {}
C {nfet.sym} 2760 340 0 0 {name=NNSB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 310 0 1 {name=l161 lab=SB}
C {lab_pin.sym} 2740 340 0 0 {name=l162 lab=CK}
C {lab_pin.sym} 2780 370 0 1 {name=l163 lab=MBB}
C {lab_pin.sym} 2780 340 0 1 {name=l164 lab=VSS}
T {1 fin: slave input gate, open while CK is high} 2740 382 0 0 0.15 0.15 {}
C {pfet.sym} 2760 500 0 0 {name=NPSB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 470 0 1 {name=l165 lab=SB}
C {lab_pin.sym} 2740 500 0 0 {name=l166 lab=CKB}
C {lab_pin.sym} 2780 530 0 1 {name=l167 lab=MBB}
C {lab_pin.sym} 2780 500 0 1 {name=l168 lab=VDD}
T {1 fin: pairs with NNSB} 2740 542 0 0 0.15 0.15 {}
C {nfet.sym} 3220 -300 0 0 {name=NNOB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 -330 0 1 {name=l169 lab=QB}
C {lab_pin.sym} 3200 -300 0 0 {name=l170 lab=SB}
C {lab_pin.sym} 3240 -270 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3240 -300 0 1 {name=l172 lab=VSS}
T {1 fin: drives flop C and the next-state gate} 3200 -258 0 0 0.15 0.15 {}
C {pfet.sym} 3220 -140 0 0 {name=NPOB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 -170 0 1 {name=l173 lab=QB}
C {lab_pin.sym} 3200 -140 0 0 {name=l174 lab=SB}
C {lab_pin.sym} 3240 -110 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 3240 -140 0 1 {name=l176 lab=VDD}
T {1 fin: drives flop C and the next-state gate} 3200 -98 0 0 0.15 0.15 {}
C {nfet.sym} 3220 20 0 0 {name=NNRB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 -10 0 1 {name=l177 lab=SFB}
C {lab_pin.sym} 3200 20 0 0 {name=l178 lab=QB}
C {lab_pin.sym} 3240 50 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 3240 20 0 1 {name=l180 lab=VSS}
T {1 fin: slave feedback inverter} 3200 62 0 0 0.15 0.15 {}
C {pfet.sym} 3220 180 0 0 {name=NPRB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 150 0 1 {name=l181 lab=SFB}
C {lab_pin.sym} 3200 180 0 0 {name=l182 lab=QB}
C {lab_pin.sym} 3240 210 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 3240 180 0 1 {name=l184 lab=VDD}
T {1 fin: slave feedback inverter} 3200 222 0 0 0.15 0.15 {}
C {nfet.sym} 3220 340 0 0 {name=NNTB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 310 0 1 {name=l185 lab=SB}
C {lab_pin.sym} 3200 340 0 0 {name=l186 lab=CKB}
C {lab_pin.sym} 3240 370 0 1 {name=l187 lab=SFB}
C {lab_pin.sym} 3240 340 0 1 {name=l188 lab=VSS}
T {1 fin: closes the slave loop while CK is low} 3200 382 0 0 0.15 0.15 {}
C {pfet.sym} 3220 500 0 0 {name=NPTB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 470 0 1 {name=l189 lab=SB}
C {lab_pin.sym} 3200 500 0 0 {name=l190 lab=CK}
C {lab_pin.sym} 3240 530 0 1 {name=l191 lab=SFB}
C {lab_pin.sym} 3240 500 0 1 {name=l192 lab=VDD}
T {1 fin: pairs with NNTB} 3200 542 0 0 0.15 0.15 {}
C {nfet.sym} 3680 -300 0 0 {name=NNMC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 -330 0 1 {name=l193 lab=MC}
C {lab_pin.sym} 3660 -300 0 0 {name=l194 lab=CKB}
C {lab_pin.sym} 3700 -270 0 1 {name=l195 lab=QB}
C {lab_pin.sym} 3700 -300 0 1 {name=l196 lab=VSS}
T {1 fin: master input gate, open while CK is low} 3660 -258 0 0 0.15 0.15 {}
C {pfet.sym} 3680 -140 0 0 {name=NPMC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 -170 0 1 {name=l197 lab=MC}
C {lab_pin.sym} 3660 -140 0 0 {name=l198 lab=CK}
C {lab_pin.sym} 3700 -110 0 1 {name=l199 lab=QB}
C {lab_pin.sym} 3700 -140 0 1 {name=l200 lab=VDD}
T {1 fin: pairs with NNMC} 3660 -98 0 0 0.15 0.15 {}
C {nfet.sym} 3680 20 0 0 {name=NNIC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 -10 0 1 {name=l201 lab=MBC}
C {lab_pin.sym} 3660 20 0 0 {name=l202 lab=MC}
C {lab_pin.sym} 3700 50 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 3700 20 0 1 {name=l204 lab=VSS}
T {1 fin: master inverter, drives one gate} 3660 62 0 0 0.15 0.15 {}
C {pfet.sym} 3680 180 0 0 {name=NPIC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 150 0 1 {name=l205 lab=MBC}
C {lab_pin.sym} 3660 180 0 0 {name=l206 lab=MC}
C {lab_pin.sym} 3700 210 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 3700 180 0 1 {name=l208 lab=VDD}
T {1 fin: master inverter} 3660 222 0 0 0.15 0.15 {}
C {nfet.sym} 3680 340 0 0 {name=NNFC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 310 0 1 {name=l209 lab=MFC}
C {lab_pin.sym} 3660 340 0 0 {name=l210 lab=MBC}
C {lab_pin.sym} 3700 370 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 3700 340 0 1 {name=l212 lab=VSS}
T {1 fin: master feedback inverter} 3660 382 0 0 0.15 0.15 {}
C {pfet.sym} 3680 500 0 0 {name=NPFC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3700 470 0 1 {name=l213 lab=MFC}
C {lab_pin.sym} 3660 500 0 0 {name=l214 lab=MBC}
C {lab_pin.sym} 3700 530 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 3700 500 0 1 {name=l216 lab=VDD}
T {1 fin: master feedback inverter} 3660 542 0 0 0.15 0.15 {}
C {nfet.sym} 4140 -300 0 0 {name=NNGC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 -330 0 1 {name=l217 lab=MC}
C {lab_pin.sym} 4120 -300 0 0 {name=l218 lab=CK}
C {lab_pin.sym} 4160 -270 0 1 {name=l219 lab=MFC}
C {lab_pin.sym} 4160 -300 0 1 {name=l220 lab=VSS}
T {1 fin: closes the master loop while CK is high} 4120 -258 0 0 0.15 0.15 {}
C {pfet.sym} 4140 -140 0 0 {name=NPGC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 -170 0 1 {name=l221 lab=MC}
C {lab_pin.sym} 4120 -140 0 0 {name=l222 lab=CKB}
C {lab_pin.sym} 4160 -110 0 1 {name=l223 lab=MFC}
C {lab_pin.sym} 4160 -140 0 1 {name=l224 lab=VDD}
T {1 fin: pairs with NNGC} 4120 -98 0 0 0.15 0.15 {}
C {nfet.sym} 4140 20 0 0 {name=NNSC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 -10 0 1 {name=l225 lab=SC}
C {lab_pin.sym} 4120 20 0 0 {name=l226 lab=CK}
C {lab_pin.sym} 4160 50 0 1 {name=l227 lab=MBC}
C {lab_pin.sym} 4160 20 0 1 {name=l228 lab=VSS}
T {1 fin: slave input gate, open while CK is high} 4120 62 0 0 0.15 0.15 {}
C {pfet.sym} 4140 180 0 0 {name=NPSC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 150 0 1 {name=l229 lab=SC}
C {lab_pin.sym} 4120 180 0 0 {name=l230 lab=CKB}
C {lab_pin.sym} 4160 210 0 1 {name=l231 lab=MBC}
C {lab_pin.sym} 4160 180 0 1 {name=l232 lab=VDD}
T {1 fin: pairs with NNSC} 4120 222 0 0 0.15 0.15 {}
C {nfet.sym} 4140 340 0 0 {name=NNOC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 310 0 1 {name=l233 lab=QC}
C {lab_pin.sym} 4120 340 0 0 {name=l234 lab=SC}
C {lab_pin.sym} 4160 370 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 4160 340 0 1 {name=l236 lab=VSS}
T {1 fin: drives the next-state gate} 4120 382 0 0 0.15 0.15 {}
C {pfet.sym} 4140 500 0 0 {name=NPOC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4160 470 0 1 {name=l237 lab=QC}
C {lab_pin.sym} 4120 500 0 0 {name=l238 lab=SC}
C {lab_pin.sym} 4160 530 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 4160 500 0 1 {name=l240 lab=VDD}
T {1 fin: drives the next-state gate} 4120 542 0 0 0.15 0.15 {}
C {nfet.sym} 4600 -300 0 0 {name=NNRC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4620 -330 0 1 {name=l241 lab=SFC}
C {lab_pin.sym} 4580 -300 0 0 {name=l242 lab=QC}
C {lab_pin.sym} 4620 -270 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 4620 -300 0 1 {name=l244 lab=VSS}
T {1 fin: slave feedback inverter} 4580 -258 0 0 0.15 0.15 {}
C {pfet.sym} 4600 -140 0 0 {name=NPRC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4620 -170 0 1 {name=l245 lab=SFC}
C {lab_pin.sym} 4580 -140 0 0 {name=l246 lab=QC}
C {lab_pin.sym} 4620 -110 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 4620 -140 0 1 {name=l248 lab=VDD}
T {1 fin: slave feedback inverter} 4580 -98 0 0 0.15 0.15 {}
C {nfet.sym} 4600 20 0 0 {name=NNTC model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4620 -10 0 1 {name=l249 lab=SC}
C {lab_pin.sym} 4580 20 0 0 {name=l250 lab=CKB}
C {lab_pin.sym} 4620 50 0 1 {name=l251 lab=SFC}
C {lab_pin.sym} 4620 20 0 1 {name=l252 lab=VSS}
T {1 fin: closes the slave loop while CK is low} 4580 62 0 0 0.15 0.15 {}
C {pfet.sym} 4600 180 0 0 {name=NPTC model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 4620 150 0 1 {name=l253 lab=SC}
C {lab_pin.sym} 4580 180 0 0 {name=l254 lab=CK}
C {lab_pin.sym} 4620 210 0 1 {name=l255 lab=SFC}
C {lab_pin.sym} 4620 180 0 1 {name=l256 lab=VDD}
T {1 fin: pairs with NNTC} 4580 222 0 0 0.15 0.15 {}
C {cap.sym} 5060 -300 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 5060 -330 0 0 {name=l257 lab=CKB}
C {lab_pin.sym} 5060 -270 0 0 {name=l258 lab=VSS}
T {wire load} 5075 -320 0 0 0.15 0.15 {}
C {cap.sym} 5060 -140 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 5060 -170 0 0 {name=l259 lab=S1B}
C {lab_pin.sym} 5060 -110 0 0 {name=l260 lab=VSS}
T {wire load} 5075 -160 0 0 0.15 0.15 {}
C {cap.sym} 5060 20 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 5060 -10 0 0 {name=l261 lab=DA}
C {lab_pin.sym} 5060 50 0 0 {name=l262 lab=VSS}
T {wire load} 5075 0 0 0 0.15 0.15 {}
C {cap.sym} 5060 180 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 5060 150 0 0 {name=l263 lab=QB}
C {lab_pin.sym} 5060 210 0 0 {name=l264 lab=VSS}
T {wire load} 5075 160 0 0 0.15 0.15 {}
C {cap.sym} 5060 340 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 5060 310 0 0 {name=l265 lab=N1}
C {lab_pin.sym} 5060 370 0 0 {name=l266 lab=VSS}
T {wire load} 5075 320 0 0 0.15 0.15 {}
C {cap.sym} 5060 500 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 5060 470 0 0 {name=l267 lab=SA}
C {lab_pin.sym} 5060 530 0 0 {name=l268 lab=VSS}
T {wire load} 5075 480 0 0 0.15 0.15 {}
C {cap.sym} 5280 -300 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 5280 -330 0 0 {name=l269 lab=QC}
C {lab_pin.sym} 5280 -270 0 0 {name=l270 lab=VSS}
T {wire load} 5295 -320 0 0 0.15 0.15 {}
C {cap.sym} 5280 -140 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 5280 -170 0 0 {name=l271 lab=N2}
C {lab_pin.sym} 5280 -110 0 0 {name=l272 lab=VSS}
T {wire load} 5295 -160 0 0 0.15 0.15 {}
C {cap.sym} 5280 20 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 5280 -10 0 0 {name=l273 lab=N3}
C {lab_pin.sym} 5280 50 0 0 {name=l274 lab=VSS}
T {wire load} 5295 0 0 0 0.15 0.15 {}
C {cap.sym} 5280 180 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 5280 150 0 0 {name=l275 lab=N4}
C {lab_pin.sym} 5280 210 0 0 {name=l276 lab=VSS}
T {wire load} 5295 160 0 0 0.15 0.15 {}
C {cap.sym} 5280 340 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 5280 310 0 0 {name=l277 lab=N5}
C {lab_pin.sym} 5280 370 0 0 {name=l278 lab=VSS}
T {wire load} 5295 320 0 0 0.15 0.15 {}
C {cap.sym} 5280 500 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 5280 470 0 0 {name=l279 lab=MA}
C {lab_pin.sym} 5280 530 0 0 {name=l280 lab=VSS}
T {wire load} 5295 480 0 0 0.15 0.15 {}
C {cap.sym} 5500 -300 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 5500 -330 0 0 {name=l281 lab=MBA}
C {lab_pin.sym} 5500 -270 0 0 {name=l282 lab=VSS}
T {wire load} 5515 -320 0 0 0.15 0.15 {}
C {cap.sym} 5500 -140 0 0 {name=C14 value=\{wire_cap\}}
C {lab_pin.sym} 5500 -170 0 0 {name=l283 lab=MFA}
C {lab_pin.sym} 5500 -110 0 0 {name=l284 lab=VSS}
T {wire load} 5515 -160 0 0 0.15 0.15 {}
C {cap.sym} 5500 20 0 0 {name=C15 value=\{wire_cap\}}
C {lab_pin.sym} 5500 -10 0 0 {name=l285 lab=SFA}
C {lab_pin.sym} 5500 50 0 0 {name=l286 lab=VSS}
T {wire load} 5515 0 0 0 0.15 0.15 {}
C {cap.sym} 5500 180 0 0 {name=C16 value=\{wire_cap\}}
C {lab_pin.sym} 5500 150 0 0 {name=l287 lab=MB}
C {lab_pin.sym} 5500 210 0 0 {name=l288 lab=VSS}
T {wire load} 5515 160 0 0 0.15 0.15 {}
C {cap.sym} 5500 340 0 0 {name=C17 value=\{wire_cap\}}
C {lab_pin.sym} 5500 310 0 0 {name=l289 lab=MBB}
C {lab_pin.sym} 5500 370 0 0 {name=l290 lab=VSS}
T {wire load} 5515 320 0 0 0.15 0.15 {}
C {cap.sym} 5500 500 0 0 {name=C18 value=\{wire_cap\}}
C {lab_pin.sym} 5500 470 0 0 {name=l291 lab=MFB}
C {lab_pin.sym} 5500 530 0 0 {name=l292 lab=VSS}
T {wire load} 5515 480 0 0 0.15 0.15 {}
C {cap.sym} 5720 -300 0 0 {name=C19 value=\{wire_cap\}}
C {lab_pin.sym} 5720 -330 0 0 {name=l293 lab=SB}
C {lab_pin.sym} 5720 -270 0 0 {name=l294 lab=VSS}
T {wire load} 5735 -320 0 0 0.15 0.15 {}
C {cap.sym} 5720 -140 0 0 {name=C20 value=\{wire_cap\}}
C {lab_pin.sym} 5720 -170 0 0 {name=l295 lab=SFB}
C {lab_pin.sym} 5720 -110 0 0 {name=l296 lab=VSS}
T {wire load} 5735 -160 0 0 0.15 0.15 {}
C {cap.sym} 5720 20 0 0 {name=C21 value=\{wire_cap\}}
C {lab_pin.sym} 5720 -10 0 0 {name=l297 lab=MC}
C {lab_pin.sym} 5720 50 0 0 {name=l298 lab=VSS}
T {wire load} 5735 0 0 0 0.15 0.15 {}
C {cap.sym} 5720 180 0 0 {name=C22 value=\{wire_cap\}}
C {lab_pin.sym} 5720 150 0 0 {name=l299 lab=MBC}
C {lab_pin.sym} 5720 210 0 0 {name=l300 lab=VSS}
T {wire load} 5735 160 0 0 0.15 0.15 {}
C {cap.sym} 5720 340 0 0 {name=C23 value=\{wire_cap\}}
C {lab_pin.sym} 5720 310 0 0 {name=l301 lab=MFC}
C {lab_pin.sym} 5720 370 0 0 {name=l302 lab=VSS}
T {wire load} 5735 320 0 0 0.15 0.15 {}
C {cap.sym} 5720 500 0 0 {name=C24 value=\{wire_cap\}}
C {lab_pin.sym} 5720 470 0 0 {name=l303 lab=SC}
C {lab_pin.sym} 5720 530 0 0 {name=l304 lab=VSS}
T {wire load} 5735 480 0 0 0.15 0.15 {}
C {cap.sym} 5940 -300 0 0 {name=C25 value=\{wire_cap\}}
C {lab_pin.sym} 5940 -330 0 0 {name=l305 lab=SFC}
C {lab_pin.sym} 5940 -270 0 0 {name=l306 lab=VSS}
T {wire load} 5955 -320 0 0 0.15 0.15 {}
