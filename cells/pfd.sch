v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch    Tri-state phase-frequency detector with reset delay} -400 -520 0 0 0.3 0.3 {}
T {Each side is a dynamic flop. X precharges while its clock is low, and Y falls on the clock's rising edge.} -400 -480 0 0 0.2 0.2 {}
T {Y is held low by charge alone while its clock is low. Leakage pulls it up, so the DC point has UP and DN low.} -400 -455 0 0 0.2 0.2 {}
T {RST is NOR(UPB, DNB). The loop through UPB, RST, X, Y and UP sets the reset pulse, 44 ps at tt.} -400 -430 0 0 0.2 0.2 {}
T {With LONG high, NNH1 and NNH2 hold RST low until S, discharged by NNC into NCAP once UP and DN are both high,} -400 -405 0 0 0.2 0.2 {}
T {has crossed the SN inverter, which lengthens the pulse to about 600 ps. With LONG low the delay line is idle.} -400 -380 0 0 0.2 0.2 {}
C {iopin.sym} -560 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=REF}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=FB}
C {ipin.sym} -560 -195 0 0 {name=p9 lab=LONG}
C {opin.sym} -560 -180 0 0 {name=p5 lab=UP}
C {opin.sym} -560 -150 0 0 {name=p6 lab=UPB}
C {opin.sym} -560 -120 0 0 {name=p7 lab=DN}
C {opin.sym} -560 -90 0 0 {name=p8 lab=DNB}
C {pfet.sym} 0 -300 0 0 {name=NP1U model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=PU}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {2 fins: precharge of X within a quarter of the reference period} -20 -258 0 0 0.15 0.15 {}
C {pfet.sym} 0 -140 0 0 {name=NP2U model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=XU}
C {lab_pin.sym} -20 -140 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=PU}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VDD}
T {2 fins: series with NP1U} -20 -98 0 0 0.15 0.15 {}
C {nfet.sym} 0 20 0 0 {name=NN1U model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -10 0 1 {name=l9 lab=XU}
C {lab_pin.sym} -20 20 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
T {2 fins: discharges X in the reset path} -20 62 0 0 0.15 0.15 {}
C {pfet.sym} 0 180 0 0 {name=NP3U model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 150 0 1 {name=l13 lab=YU}
C {lab_pin.sym} -20 180 0 0 {name=l14 lab=XU}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VDD}
T {2 fins: pulls Y up to end the pulse} -20 222 0 0 0.15 0.15 {}
C {nfet.sym} 0 340 0 0 {name=NN2U model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 310 0 1 {name=l17 lab=YU}
C {lab_pin.sym} -20 340 0 0 {name=l18 lab=REF}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=MU}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=VSS}
T {2 fins rvt: clock device, leaks a tenth of NP3U so Y cannot rest low} -20 382 0 0 0.15 0.15 {}
C {nfet.sym} 0 500 0 0 {name=NN3U model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 470 0 1 {name=l21 lab=MU}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=XU}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VSS}
T {2 fins: series with NN2U} -20 542 0 0 0.15 0.15 {}
C {pfet.sym} 460 -300 0 0 {name=NP8U model=pmos_rvt l=100n nfin=1}
C {lab_pin.sym} 480 -330 0 1 {name=l25 lab=YU}
C {lab_pin.sym} 440 -300 0 0 {name=l26 lab=UP}
C {lab_pin.sym} 480 -270 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 480 -300 0 1 {name=l28 lab=VDD}
T {1 fin rvt 100 nm: 10 uA keeper, a quarter of the evaluate path, beats gate leakage of NN4U} 440 -258 0 0 0.15 0.15 {}
C {nfet.sym} 460 -140 0 0 {name=NN4U model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 -170 0 1 {name=l29 lab=UP}
C {lab_pin.sym} 440 -140 0 0 {name=l30 lab=YU}
C {lab_pin.sym} 480 -110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 480 -140 0 1 {name=l32 lab=VSS}
T {3 fins: the complement inverter and the delay gate, the pump takes UPB only} 440 -98 0 0 0.15 0.15 {}
C {pfet.sym} 460 20 0 0 {name=NP4U model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 -10 0 1 {name=l33 lab=UP}
C {lab_pin.sym} 440 20 0 0 {name=l34 lab=YU}
C {lab_pin.sym} 480 50 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 480 20 0 1 {name=l36 lab=VDD}
T {3 fins: matches NN4U} 440 62 0 0 0.15 0.15 {}
C {nfet.sym} 460 180 0 0 {name=NN5U model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 150 0 1 {name=l37 lab=UPB}
C {lab_pin.sym} 440 180 0 0 {name=l38 lab=UP}
C {lab_pin.sym} 480 210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 480 180 0 1 {name=l40 lab=VSS}
T {2 fins: 1 fF pump gate plus one reset input} 440 222 0 0 0.15 0.15 {}
C {pfet.sym} 460 340 0 0 {name=NP5U model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 310 0 1 {name=l41 lab=UPB}
C {lab_pin.sym} 440 340 0 0 {name=l42 lab=UP}
C {lab_pin.sym} 480 370 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 480 340 0 1 {name=l44 lab=VDD}
T {2 fins: matches NN5U} 440 382 0 0 0.15 0.15 {}
C {pfet.sym} 460 500 0 0 {name=NP1D model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 470 0 1 {name=l45 lab=PD}
C {lab_pin.sym} 440 500 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 480 530 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 480 500 0 1 {name=l48 lab=VDD}
T {2 fins: precharge of X within a quarter of the reference period} 440 542 0 0 0.15 0.15 {}
C {pfet.sym} 920 -300 0 0 {name=NP2D model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -330 0 1 {name=l49 lab=XD}
C {lab_pin.sym} 900 -300 0 0 {name=l50 lab=FB}
C {lab_pin.sym} 940 -270 0 1 {name=l51 lab=PD}
C {lab_pin.sym} 940 -300 0 1 {name=l52 lab=VDD}
T {2 fins: series with NP1D} 900 -258 0 0 0.15 0.15 {}
C {nfet.sym} 920 -140 0 0 {name=NN1D model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -170 0 1 {name=l53 lab=XD}
C {lab_pin.sym} 900 -140 0 0 {name=l54 lab=RST}
C {lab_pin.sym} 940 -110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 940 -140 0 1 {name=l56 lab=VSS}
T {2 fins: discharges X in the reset path} 900 -98 0 0 0.15 0.15 {}
C {pfet.sym} 920 20 0 0 {name=NP3D model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 -10 0 1 {name=l57 lab=YD}
C {lab_pin.sym} 900 20 0 0 {name=l58 lab=XD}
C {lab_pin.sym} 940 50 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 940 20 0 1 {name=l60 lab=VDD}
T {2 fins: pulls Y up to end the pulse} 900 62 0 0 0.15 0.15 {}
C {nfet.sym} 920 180 0 0 {name=NN2D model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 940 150 0 1 {name=l61 lab=YD}
C {lab_pin.sym} 900 180 0 0 {name=l62 lab=FB}
C {lab_pin.sym} 940 210 0 1 {name=l63 lab=MD}
C {lab_pin.sym} 940 180 0 1 {name=l64 lab=VSS}
T {2 fins rvt: clock device, leaks a tenth of NP3D so Y cannot rest low} 900 222 0 0 0.15 0.15 {}
C {nfet.sym} 920 340 0 0 {name=NN3D model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 940 310 0 1 {name=l65 lab=MD}
C {lab_pin.sym} 900 340 0 0 {name=l66 lab=XD}
C {lab_pin.sym} 940 370 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 940 340 0 1 {name=l68 lab=VSS}
T {2 fins: series with NN2D} 900 382 0 0 0.15 0.15 {}
C {pfet.sym} 920 500 0 0 {name=NP8D model=pmos_rvt l=100n nfin=1}
C {lab_pin.sym} 940 470 0 1 {name=l69 lab=YD}
C {lab_pin.sym} 900 500 0 0 {name=l70 lab=DN}
C {lab_pin.sym} 940 530 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 940 500 0 1 {name=l72 lab=VDD}
T {1 fin rvt 100 nm: 10 uA keeper, a quarter of the evaluate path, beats gate leakage of NN4D} 900 542 0 0 0.15 0.15 {}
C {nfet.sym} 1380 -300 0 0 {name=NN4D model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1400 -330 0 1 {name=l73 lab=DN}
C {lab_pin.sym} 1360 -300 0 0 {name=l74 lab=YD}
C {lab_pin.sym} 1400 -270 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1400 -300 0 1 {name=l76 lab=VSS}
T {3 fins: 1 fF pump gate plus the complement inverter} 1360 -258 0 0 0.15 0.15 {}
C {pfet.sym} 1380 -140 0 0 {name=NP4D model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1400 -170 0 1 {name=l77 lab=DN}
C {lab_pin.sym} 1360 -140 0 0 {name=l78 lab=YD}
C {lab_pin.sym} 1400 -110 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1400 -140 0 1 {name=l80 lab=VDD}
T {3 fins: matches NN4D} 1360 -98 0 0 0.15 0.15 {}
C {nfet.sym} 1380 20 0 0 {name=NN5D model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1400 -10 0 1 {name=l81 lab=DNB}
C {lab_pin.sym} 1360 20 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 1400 50 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1400 20 0 1 {name=l84 lab=VSS}
T {2 fins: one reset input, the pump takes DN only} 1360 62 0 0 0.15 0.15 {}
C {pfet.sym} 1380 180 0 0 {name=NP5D model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1400 150 0 1 {name=l85 lab=DNB}
C {lab_pin.sym} 1360 180 0 0 {name=l86 lab=DN}
C {lab_pin.sym} 1400 210 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1400 180 0 1 {name=l88 lab=VDD}
T {2 fins: matches NN5D} 1360 222 0 0 0.15 0.15 {}
C {pfet.sym} 1380 340 0 0 {name=NP6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 310 0 1 {name=l89 lab=R}
C {lab_pin.sym} 1360 340 0 0 {name=l90 lab=UPB}
C {lab_pin.sym} 1400 370 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1400 340 0 1 {name=l92 lab=VDD}
T {1 fin: slow series pull-up sets part of the reset delay} 1360 382 0 0 0.15 0.15 {}
C {pfet.sym} 1380 500 0 0 {name=NP7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 470 0 1 {name=l93 lab=RST}
C {lab_pin.sym} 1360 500 0 0 {name=l94 lab=DNB}
C {lab_pin.sym} 1400 530 0 1 {name=l95 lab=R}
C {lab_pin.sym} 1400 500 0 1 {name=l96 lab=VDD}
T {1 fin: series with NP6} 1360 542 0 0 0.15 0.15 {}
C {nfet.sym} 1840 -300 0 0 {name=NN6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 -330 0 1 {name=l97 lab=RST}
C {lab_pin.sym} 1820 -300 0 0 {name=l98 lab=UPB}
C {lab_pin.sym} 1860 -270 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1860 -300 0 1 {name=l100 lab=VSS}
T {1 fin: releases reset} 1820 -258 0 0 0.15 0.15 {}
C {nfet.sym} 1840 -140 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1860 -170 0 1 {name=l101 lab=RST}
C {lab_pin.sym} 1820 -140 0 0 {name=l102 lab=DNB}
C {lab_pin.sym} 1860 -110 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1860 -140 0 1 {name=l104 lab=VSS}
T {1 fin: matches NN6} 1820 -98 0 0 0.15 0.15 {}
C {cap.sym} 2300 -300 0 0 {name=C1 value=\{wire_cap\}}
C {lab_pin.sym} 2300 -330 0 0 {name=l105 lab=PU}
C {lab_pin.sym} 2300 -270 0 0 {name=l106 lab=VSS}
T {wire load} 2315 -320 0 0 0.15 0.15 {}
C {cap.sym} 2300 -140 0 0 {name=C2 value=\{wire_cap\}}
C {lab_pin.sym} 2300 -170 0 0 {name=l107 lab=RST}
C {lab_pin.sym} 2300 -110 0 0 {name=l108 lab=VSS}
T {wire load} 2315 -160 0 0 0.15 0.15 {}
C {cap.sym} 2300 20 0 0 {name=C3 value=\{wire_cap\}}
C {lab_pin.sym} 2300 -10 0 0 {name=l109 lab=XU}
C {lab_pin.sym} 2300 50 0 0 {name=l110 lab=VSS}
T {wire load} 2315 0 0 0 0.15 0.15 {}
C {cap.sym} 2300 180 0 0 {name=C4 value=\{wire_cap\}}
C {lab_pin.sym} 2300 150 0 0 {name=l111 lab=YU}
C {lab_pin.sym} 2300 210 0 0 {name=l112 lab=VSS}
T {wire load} 2315 160 0 0 0.15 0.15 {}
C {cap.sym} 2300 340 0 0 {name=C5 value=\{wire_cap\}}
C {lab_pin.sym} 2300 310 0 0 {name=l113 lab=MU}
C {lab_pin.sym} 2300 370 0 0 {name=l114 lab=VSS}
T {wire load} 2315 320 0 0 0.15 0.15 {}
C {cap.sym} 2300 500 0 0 {name=C6 value=\{wire_cap\}}
C {lab_pin.sym} 2300 470 0 0 {name=l115 lab=PD}
C {lab_pin.sym} 2300 530 0 0 {name=l116 lab=VSS}
T {wire load} 2315 480 0 0 0.15 0.15 {}
C {cap.sym} 2520 -300 0 0 {name=C7 value=\{wire_cap\}}
C {lab_pin.sym} 2520 -330 0 0 {name=l117 lab=XD}
C {lab_pin.sym} 2520 -270 0 0 {name=l118 lab=VSS}
T {wire load} 2535 -320 0 0 0.15 0.15 {}
C {cap.sym} 2520 -140 0 0 {name=C8 value=\{wire_cap\}}
C {lab_pin.sym} 2520 -170 0 0 {name=l119 lab=YD}
C {lab_pin.sym} 2520 -110 0 0 {name=l120 lab=VSS}
T {wire load} 2535 -160 0 0 0.15 0.15 {}
C {cap.sym} 2520 20 0 0 {name=C9 value=\{wire_cap\}}
C {lab_pin.sym} 2520 -10 0 0 {name=l121 lab=MD}
C {lab_pin.sym} 2520 50 0 0 {name=l122 lab=VSS}
T {wire load} 2535 0 0 0 0.15 0.15 {}
C {cap.sym} 2520 180 0 0 {name=C10 value=\{wire_cap\}}
C {lab_pin.sym} 2520 150 0 0 {name=l123 lab=R}
C {lab_pin.sym} 2520 210 0 0 {name=l124 lab=VSS}
T {wire load} 2535 160 0 0 0.15 0.15 {}
C {nfet.sym} 2760 -300 0 0 {name=NNH1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 -330 0 1 {name=l125 lab=RST}
C {lab_pin.sym} 2740 -300 0 0 {name=l126 lab=LONG}
C {lab_pin.sym} 2780 -270 0 1 {name=l127 lab=H}
C {lab_pin.sym} 2780 -300 0 1 {name=l128 lab=VSS}
T {2 fins: holds RST near 0.1 V against the one-fin NOR pull-up} 2740 -258 0 0 0.15 0.15 {}
C {nfet.sym} 2760 -140 0 0 {name=NNH2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2780 -170 0 1 {name=l129 lab=H}
C {lab_pin.sym} 2740 -140 0 0 {name=l130 lab=DLY}
C {lab_pin.sym} 2780 -110 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2780 -140 0 1 {name=l132 lab=VSS}
T {2 fins: series with NNH1, released by DLY} 2740 -98 0 0 0.15 0.15 {}
C {pfet.sym} 2760 20 0 0 {name=NPA model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 -10 0 1 {name=l133 lab=S}
C {lab_pin.sym} 2740 20 0 0 {name=l134 lab=UP}
C {lab_pin.sym} 2780 50 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2780 20 0 1 {name=l136 lab=VDD}
T {1 fin: recharges S as soon as UP falls} 2740 62 0 0 0.15 0.15 {}
C {pfet.sym} 2760 180 0 0 {name=NPB model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 150 0 1 {name=l137 lab=S}
C {lab_pin.sym} 2740 180 0 0 {name=l138 lab=DN}
C {lab_pin.sym} 2780 210 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 2780 180 0 1 {name=l140 lab=VDD}
T {1 fin: recharges S as soon as DN falls} 2740 222 0 0 0.15 0.15 {}
C {nfet.sym} 2760 340 0 0 {name=NNA model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 310 0 1 {name=l141 lab=S}
C {lab_pin.sym} 2740 340 0 0 {name=l142 lab=UP}
C {lab_pin.sym} 2780 370 0 1 {name=l143 lab=SA}
C {lab_pin.sym} 2780 340 0 1 {name=l144 lab=VSS}
T {1 fin: least load on UP, matches NNB} 2740 382 0 0 0.15 0.15 {}
C {nfet.sym} 2760 500 0 0 {name=NNB model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2780 470 0 1 {name=l145 lab=SA}
C {lab_pin.sym} 2740 500 0 0 {name=l146 lab=DN}
C {lab_pin.sym} 2780 530 0 1 {name=l147 lab=SB}
C {lab_pin.sym} 2780 500 0 1 {name=l148 lab=VSS}
T {1 fin: least load on DN, matches NNA} 2740 542 0 0 0.15 0.15 {}
C {nfet.sym} 3220 -300 0 0 {name=NNC model=nmos_rvt l=200n nfin=1}
C {lab_pin.sym} 3240 -330 0 1 {name=l149 lab=SB}
C {lab_pin.sym} 3200 -300 0 0 {name=l150 lab=LONG}
C {lab_pin.sym} 3240 -270 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3240 -300 0 1 {name=l152 lab=VSS}
T {1 fin rvt 200 nm: sets the discharge current (500 nm gave the same delay at tt)} 3200 -258 0 0 0.15 0.15 {}
C {nfet.sym} 3220 -140 0 0 {name=NCAP model=nmos_rvt l=200n nfin=30}
C {lab_pin.sym} 3240 -170 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 3200 -140 0 0 {name=l154 lab=S}
C {lab_pin.sym} 3240 -110 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3240 -140 0 1 {name=l156 lab=VSS}
T {30 fins 200 nm: MOS capacitor of S, sets 600 ps with NNC} 3200 -98 0 0 0.15 0.15 {}
C {pfet.sym} 3220 20 0 0 {name=NPI model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 -10 0 1 {name=l157 lab=SN}
C {lab_pin.sym} 3200 20 0 0 {name=l158 lab=S}
C {lab_pin.sym} 3240 50 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 3240 20 0 1 {name=l160 lab=VDD}
T {1 fin: squares the slow ramp of S} 3200 62 0 0 0.15 0.15 {}
C {nfet.sym} 3220 180 0 0 {name=NNI model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 150 0 1 {name=l161 lab=SN}
C {lab_pin.sym} 3200 180 0 0 {name=l162 lab=S}
C {lab_pin.sym} 3240 210 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3240 180 0 1 {name=l164 lab=VSS}
T {1 fin: squares the slow ramp of S} 3200 222 0 0 0.15 0.15 {}
C {pfet.sym} 3220 340 0 0 {name=NPJ model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 310 0 1 {name=l165 lab=DLY}
C {lab_pin.sym} 3200 340 0 0 {name=l166 lab=SN}
C {lab_pin.sym} 3240 370 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 3240 340 0 1 {name=l168 lab=VDD}
T {1 fin: drives the NNH2 gate} 3200 382 0 0 0.15 0.15 {}
C {nfet.sym} 3220 500 0 0 {name=NNJ model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3240 470 0 1 {name=l169 lab=DLY}
C {lab_pin.sym} 3200 500 0 0 {name=l170 lab=SN}
C {lab_pin.sym} 3240 530 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3240 500 0 1 {name=l172 lab=VSS}
T {1 fin: drives the NNH2 gate} 3200 542 0 0 0.15 0.15 {}
C {cap.sym} 3760 -300 0 0 {name=C11 value=\{wire_cap\}}
C {lab_pin.sym} 3760 -330 0 0 {name=l173 lab=H}
C {lab_pin.sym} 3760 -270 0 0 {name=l174 lab=VSS}
T {wire load} 3775 -320 0 0 0.15 0.15 {}
C {cap.sym} 3760 -140 0 0 {name=C12 value=\{wire_cap\}}
C {lab_pin.sym} 3760 -170 0 0 {name=l175 lab=S}
C {lab_pin.sym} 3760 -110 0 0 {name=l176 lab=VSS}
T {wire load} 3775 -160 0 0 0.15 0.15 {}
C {cap.sym} 3760 20 0 0 {name=C13 value=\{wire_cap\}}
C {lab_pin.sym} 3760 -10 0 0 {name=l177 lab=SA}
C {lab_pin.sym} 3760 50 0 0 {name=l178 lab=VSS}
T {wire load} 3775 0 0 0 0.15 0.15 {}
C {cap.sym} 3980 -300 0 0 {name=C14 value=\{wire_cap\}}
C {lab_pin.sym} 3980 -330 0 0 {name=l179 lab=SB}
C {lab_pin.sym} 3980 -270 0 0 {name=l180 lab=VSS}
T {wire load} 3995 -320 0 0 0.15 0.15 {}
C {cap.sym} 3980 -140 0 0 {name=C15 value=\{wire_cap\}}
C {lab_pin.sym} 3980 -170 0 0 {name=l181 lab=SN}
C {lab_pin.sym} 3980 -110 0 0 {name=l182 lab=VSS}
T {wire load} 3995 -160 0 0 0.15 0.15 {}
C {cap.sym} 3980 20 0 0 {name=C16 value=\{wire_cap\}}
C {lab_pin.sym} 3980 -10 0 0 {name=l183 lab=DLY}
C {lab_pin.sym} 3980 50 0 0 {name=l184 lab=VSS}
T {wire load} 3995 0 0 0 0.15 0.15 {}
