v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter.sch    Mutual-exclusion arbiter with capture latch} -400 -520 0 0 0.3 0.3 {}
T {The NAND latch grants the earlier rising edge. G1 low means REF came first.} -400 -480 0 0 0.2 0.2 {}
T {Each filter output rises only once its NAND pair has split by more than a PMOS threshold.} -400 -455 0 0 0.2 0.2 {}
T {The capture stacks pass a decision only while the other input is still high, so once REF or FB falls} -400 -430 0 0 0.2 0.2 {}
T {the grant it leaves to the other side cannot reach the latch. LATE holds until the next pair is captured.} -400 -405 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=REF}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=FB}
C {opin.sym} -560 -180 0 0 {name=p5 lab=LATE}
C {pfet.sym} 0 -300 0 0 {name=NPI1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=G1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {2 fins: NAND latch, its gm sets the resolution time} -20 -258 0 0 0.15 0.15 {}
C {pfet.sym} 0 -140 0 0 {name=NPF1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=G1}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VDD}
T {2 fins: NAND latch feedback} -20 -98 0 0 0.15 0.15 {}
C {nfet.sym} 0 20 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=G1}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=X1}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
T {2 fins: input on top, so only the output node discharges} -20 62 0 0 0.15 0.15 {}
C {nfet.sym} 0 180 0 0 {name=NNF1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=X1}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=G2}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VSS}
T {2 fins: NAND latch feedback} -20 222 0 0 0.15 0.15 {}
C {pfet.sym} 0 340 0 0 {name=NPI2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=G2}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=FB}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=VDD}
T {2 fins: NAND latch, its gm sets the resolution time} -20 382 0 0 0.15 0.15 {}
C {pfet.sym} 0 500 0 0 {name=NPF2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=G2}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=G1}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VDD}
T {2 fins: NAND latch feedback} -20 542 0 0 0.15 0.15 {}
C {nfet.sym} 460 -300 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -330 0 1 {name=l25 lab=G2}
C {lab_pin.sym} 440 -300 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 480 -270 0 1 {name=l27 lab=X2}
C {lab_pin.sym} 480 -300 0 1 {name=l28 lab=VSS}
T {2 fins: input on top, so only the output node discharges} 440 -258 0 0 0.15 0.15 {}
C {nfet.sym} 460 -140 0 0 {name=NNF2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -170 0 1 {name=l29 lab=X2}
C {lab_pin.sym} 440 -140 0 0 {name=l30 lab=G1}
C {lab_pin.sym} 480 -110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 480 -140 0 1 {name=l32 lab=VSS}
T {2 fins: NAND latch feedback} 440 -98 0 0 0.15 0.15 {}
C {pfet.sym} 460 20 0 0 {name=NPW1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -10 0 1 {name=l33 lab=W1}
C {lab_pin.sym} 440 20 0 0 {name=l34 lab=G1}
C {lab_pin.sym} 480 50 0 1 {name=l35 lab=G2}
C {lab_pin.sym} 480 20 0 1 {name=l36 lab=VDD}
T {1 fin: filter, passes G2 once G1 is a threshold below it} 440 62 0 0 0.15 0.15 {}
C {nfet.sym} 460 180 0 0 {name=NNW1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 150 0 1 {name=l37 lab=W1}
C {lab_pin.sym} 440 180 0 0 {name=l38 lab=G1}
C {lab_pin.sym} 480 210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 480 180 0 1 {name=l40 lab=VSS}
T {1 fin: holds W1 low while G1 is high} 440 222 0 0 0.15 0.15 {}
C {pfet.sym} 460 340 0 0 {name=NPW2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 310 0 1 {name=l41 lab=W2}
C {lab_pin.sym} 440 340 0 0 {name=l42 lab=G2}
C {lab_pin.sym} 480 370 0 1 {name=l43 lab=G1}
C {lab_pin.sym} 480 340 0 1 {name=l44 lab=VDD}
T {1 fin: filter, passes G1 once G2 is a threshold below it} 440 382 0 0 0.15 0.15 {}
C {nfet.sym} 460 500 0 0 {name=NNW2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 470 0 1 {name=l45 lab=W2}
C {lab_pin.sym} 440 500 0 0 {name=l46 lab=G2}
C {lab_pin.sym} 480 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 480 500 0 1 {name=l48 lab=VSS}
T {1 fin: holds W2 low while G2 is high} 440 542 0 0 0.15 0.15 {}
C {nfet.sym} 920 -300 0 0 {name=NNS model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -330 0 1 {name=l49 lab=XS}
C {lab_pin.sym} 900 -300 0 0 {name=l50 lab=W1}
C {lab_pin.sym} 940 -270 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 940 -300 0 1 {name=l52 lab=VSS}
T {2 fins: sets LATE, the stack twice the latch PMOS} 900 -258 0 0 0.15 0.15 {}
C {nfet.sym} 920 -140 0 0 {name=NNR model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -170 0 1 {name=l53 lab=XR}
C {lab_pin.sym} 900 -140 0 0 {name=l54 lab=W2}
C {lab_pin.sym} 940 -110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 940 -140 0 1 {name=l56 lab=VSS}
T {2 fins: clears LATE, the stack twice the latch PMOS} 900 -98 0 0 0.15 0.15 {}
C {nfet.sym} 1150 -300 0 0 {name=NNSG model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1170 -330 0 1 {name=l87 lab=LATEB}
C {lab_pin.sym} 1130 -300 0 0 {name=l88 lab=FB}
C {lab_pin.sym} 1170 -270 0 1 {name=l89 lab=XS}
C {lab_pin.sym} 1170 -300 0 1 {name=l90 lab=VSS}
T {2 fins: FB gate, shuts before the grant can flip on FB's fall; matches NNRG on REF} 1130 -258 0 0 0.15 0.15 {}
C {nfet.sym} 1150 -140 0 0 {name=NNRG model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1170 -170 0 1 {name=l91 lab=LATE}
C {lab_pin.sym} 1130 -140 0 0 {name=l92 lab=REF}
C {lab_pin.sym} 1170 -110 0 1 {name=l93 lab=XR}
C {lab_pin.sym} 1170 -140 0 1 {name=l94 lab=VSS}
T {2 fins: REF gate, shuts before the grant can flip on REF's fall; matches NNSG on FB} 1130 -98 0 0 0.15 0.15 {}
C {pfet.sym} 920 20 0 0 {name=NPL model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 -10 0 1 {name=l57 lab=LATE}
C {lab_pin.sym} 900 20 0 0 {name=l58 lab=LATEB}
C {lab_pin.sym} 940 50 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 940 20 0 1 {name=l60 lab=VDD}
T {1 fin rvt: weak latch, overpowered by NNR} 900 62 0 0 0.15 0.15 {}
C {nfet.sym} 920 180 0 0 {name=NNL model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 150 0 1 {name=l61 lab=LATE}
C {lab_pin.sym} 900 180 0 0 {name=l62 lab=LATEB}
C {lab_pin.sym} 940 210 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 940 180 0 1 {name=l64 lab=VSS}
T {1 fin: latch} 900 222 0 0 0.15 0.15 {}
C {pfet.sym} 920 340 0 0 {name=NPM model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 940 310 0 1 {name=l65 lab=LATEB}
C {lab_pin.sym} 900 340 0 0 {name=l66 lab=LATE}
C {lab_pin.sym} 940 370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 940 340 0 1 {name=l68 lab=VDD}
T {1 fin rvt: weak latch, overpowered by NNS} 900 382 0 0 0.15 0.15 {}
C {nfet.sym} 920 500 0 0 {name=NNM model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 940 470 0 1 {name=l69 lab=LATEB}
C {lab_pin.sym} 900 500 0 0 {name=l70 lab=LATE}
C {lab_pin.sym} 940 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 940 500 0 1 {name=l72 lab=VSS}
T {1 fin: latch} 900 542 0 0 0.15 0.15 {}
C {cap.sym} 1380 -300 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 1380 -330 0 0 {name=l73 lab=G1}
C {lab_pin.sym} 1380 -270 0 0 {name=l74 lab=VSS}
T {wire load} 1395 -320 0 0 0.15 0.15 {}
C {cap.sym} 1380 -140 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 1380 -170 0 0 {name=l75 lab=G2}
C {lab_pin.sym} 1380 -110 0 0 {name=l76 lab=VSS}
T {wire load} 1395 -160 0 0 0.15 0.15 {}
C {cap.sym} 1380 20 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 1380 -10 0 0 {name=l77 lab=X1}
C {lab_pin.sym} 1380 50 0 0 {name=l78 lab=VSS}
T {wire load} 1395 0 0 0 0.15 0.15 {}
C {cap.sym} 1380 180 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 1380 150 0 0 {name=l79 lab=X2}
C {lab_pin.sym} 1380 210 0 0 {name=l80 lab=VSS}
T {wire load} 1395 160 0 0 0.15 0.15 {}
C {cap.sym} 1380 340 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 1380 310 0 0 {name=l81 lab=W1}
C {lab_pin.sym} 1380 370 0 0 {name=l82 lab=VSS}
T {wire load} 1395 320 0 0 0.15 0.15 {}
C {cap.sym} 1380 500 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 1380 470 0 0 {name=l83 lab=W2}
C {lab_pin.sym} 1380 530 0 0 {name=l84 lab=VSS}
T {wire load} 1395 480 0 0 0.15 0.15 {}
C {cap.sym} 1600 -300 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 1600 -330 0 0 {name=l85 lab=LATEB}
C {lab_pin.sym} 1600 -270 0 0 {name=l86 lab=VSS}
T {wire load} 1615 -320 0 0 0.15 0.15 {}
C {cap.sym} 1600 -140 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 1600 -170 0 0 {name=l95 lab=XS}
C {lab_pin.sym} 1600 -110 0 0 {name=l96 lab=VSS}
T {wire load} 1615 -160 0 0 0.15 0.15 {}
C {cap.sym} 1600 20 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 1600 -10 0 0 {name=l97 lab=XR}
C {lab_pin.sym} 1600 50 0 0 {name=l98 lab=VSS}
T {wire load} 1615 0 0 0 0.15 0.15 {}
