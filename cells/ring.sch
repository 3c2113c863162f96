v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch    Three-stage current-starved ring with band bank} -400 -445 0 0 0.3 0.3 {}
T {Every stage is starved on both sides: SP sets the PMOS current and SN the NMOS current.} -400 -405 0 0 0.2 0.2 {}
T {Each stage output carries a bank of PMOS capacitors, gate on the output, source and drain on the local bit net BD.} -400 -380 0 0 0.2 0.2 {}
T {A bit at 1 inverts their channels over the lower part of the swing and adds the unit. At 0 only the fringe remains.} -400 -355 0 0 0.2 0.2 {}
T {Code 0 (B4..B0 = 00000) is the fastest band. Each bit's unit is sized so that its first step (codes 0, 1, 3, 7, 15) matches bit 0's.} -400 -330 0 0 0.2 0.2 {}
T {Each bit is buffered again on the ring's own supply, so the band does not depend on the logic's drive.} -400 -305 0 0 0.2 0.2 {}
T {Stage devices and bit drivers are twice their first size, so current and load rise together, while the starving devices' noise relative to the current falls by sqrt(2).} -400 -280 0 0 0.2 0.2 {}
C {iopin.sym} -360 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -180 0 0 {name=p3 lab=SN}
C {ipin.sym} -360 -150 0 0 {name=p4 lab=SP}
C {ipin.sym} -360 -120 0 0 {name=p5 lab=B0}
C {ipin.sym} -360 -90 0 0 {name=p6 lab=B1}
C {ipin.sym} -360 -60 0 0 {name=p7 lab=B2}
C {ipin.sym} -360 -30 0 0 {name=p8 lab=B3}
C {ipin.sym} -360 0 0 0 {name=p9 lab=B4}
C {opin.sym} -360 30 0 0 {name=p10 lab=P1}
C {opin.sym} -360 60 0 0 {name=p11 lab=P2}
C {opin.sym} -360 90 0 0 {name=p12 lab=P3}
C {pfet.sym} 0 -200 0 0 {name=NSP1 model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=PS1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {160 fins: half the v2i SP diode, slvt for a low Vsg} 60 -215 0 0 0.15 0.15 {}
C {pfet.sym} 0 -60 0 0 {name=NP1 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=P1}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=P3}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=PS1}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
T {slvt at 20n: at 40n band 0 loses 20% and pushing rises} 60 -75 0 0 0.15 0.15 {}
C {nfet.sym} 0 80 0 0 {name=NN1 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=P1}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=P3}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=NS1}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
T {48 fins: balances the NP1 rise and fall} 60 65 0 0 0.15 0.15 {}
C {nfet.sym} 0 220 0 0 {name=NSN1 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=NS1}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}
T {64 fins: half the v2i SN diode} 60 205 0 0 0.15 0.15 {}
C {cap.sym} 400 -200 0 0 {name=CPS1 value=\{wire_cap\}}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=PS1}
C {lab_pin.sym} 400 -170 0 0 {name=l18 lab=VSS}
T {wire load} 415 -220 0 0 0.15 0.15 {}
C {cap.sym} 400 220 0 0 {name=CNS1 value=\{wire_cap\}}
C {lab_pin.sym} 400 190 0 0 {name=l19 lab=NS1}
C {lab_pin.sym} 400 250 0 0 {name=l20 lab=VSS}
T {wire load} 415 200 0 0 0.15 0.15 {}
C {pfet.sym} 0 380 0 0 {name=NB10 model=pmos_lvt l=105n nfin=6}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=BD0}
C {lab_pin.sym} -20 380 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 20 410 0 1 {name=l23 lab=BD0}
C {lab_pin.sym} 20 380 0 1 {name=l24 lab=VDD}
T {Cu, 6 fins at 105n: few long fins keep band 0's fringe low, first step 7.55% at ff} 60 365 0 0 0.15 0.15 {}
C {pfet.sym} 0 510 0 0 {name=NB11 model=pmos_lvt l=109n nfin=12}
C {lab_pin.sym} 20 480 0 1 {name=l25 lab=BD1}
C {lab_pin.sym} -20 510 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 20 540 0 1 {name=l27 lab=BD1}
C {lab_pin.sym} 20 510 0 1 {name=l28 lab=VDD}
T {12 fins at 109n: step 1 to 2 near the first} 60 495 0 0 0.15 0.15 {}
C {pfet.sym} 0 640 0 0 {name=NB12 model=pmos_lvt l=105n nfin=26}
C {lab_pin.sym} 20 610 0 1 {name=l29 lab=BD2}
C {lab_pin.sym} -20 640 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 20 670 0 1 {name=l31 lab=BD2}
C {lab_pin.sym} 20 640 0 1 {name=l32 lab=VDD}
T {26 fins at 105n: step 3 to 4 near the first} 60 625 0 0 0.15 0.15 {}
C {pfet.sym} 0 770 0 0 {name=NB13 model=pmos_lvt l=105n nfin=54}
C {lab_pin.sym} 20 740 0 1 {name=l33 lab=BD3}
C {lab_pin.sym} -20 770 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 20 800 0 1 {name=l35 lab=BD3}
C {lab_pin.sym} 20 770 0 1 {name=l36 lab=VDD}
T {54 fins at 105n: step 7 to 8 near the first} 60 755 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=NB14 model=pmos_lvt l=105n nfin=112}
C {lab_pin.sym} 20 870 0 1 {name=l37 lab=BD4}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=P1}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=BD4}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=VDD}
T {112 fins at 105n: step 15 to 16 near the first} 60 885 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -200 0 0 {name=NSP2 model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=PS2}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=SP}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VDD}
T {as NSP1} 1060 -215 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -60 0 0 {name=NP2 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 1020 -90 0 1 {name=l45 lab=P2}
C {lab_pin.sym} 980 -60 0 0 {name=l46 lab=P1}
C {lab_pin.sym} 1020 -30 0 1 {name=l47 lab=PS2}
C {lab_pin.sym} 1020 -60 0 1 {name=l48 lab=VDD}
T {as NP1} 1060 -75 0 0 0.15 0.15 {}
C {nfet.sym} 1000 80 0 0 {name=NN2 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 1020 50 0 1 {name=l49 lab=P2}
C {lab_pin.sym} 980 80 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 1020 110 0 1 {name=l51 lab=NS2}
C {lab_pin.sym} 1020 80 0 1 {name=l52 lab=VSS}
T {as NN1} 1060 65 0 0 0.15 0.15 {}
C {nfet.sym} 1000 220 0 0 {name=NSN2 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 1020 190 0 1 {name=l53 lab=NS2}
C {lab_pin.sym} 980 220 0 0 {name=l54 lab=SN}
C {lab_pin.sym} 1020 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l56 lab=VSS}
T {as NSN1} 1060 205 0 0 0.15 0.15 {}
C {cap.sym} 1400 -200 0 0 {name=CPS2 value=\{wire_cap\}}
C {lab_pin.sym} 1400 -230 0 0 {name=l57 lab=PS2}
C {lab_pin.sym} 1400 -170 0 0 {name=l58 lab=VSS}
T {wire load} 1415 -220 0 0 0.15 0.15 {}
C {cap.sym} 1400 220 0 0 {name=CNS2 value=\{wire_cap\}}
C {lab_pin.sym} 1400 190 0 0 {name=l59 lab=NS2}
C {lab_pin.sym} 1400 250 0 0 {name=l60 lab=VSS}
T {wire load} 1415 200 0 0 0.15 0.15 {}
C {pfet.sym} 1000 380 0 0 {name=NB20 model=pmos_lvt l=105n nfin=6}
C {lab_pin.sym} 1020 350 0 1 {name=l61 lab=BD0}
C {lab_pin.sym} 980 380 0 0 {name=l62 lab=P2}
C {lab_pin.sym} 1020 410 0 1 {name=l63 lab=BD0}
C {lab_pin.sym} 1020 380 0 1 {name=l64 lab=VDD}
T {as NB10} 1060 365 0 0 0.15 0.15 {}
C {pfet.sym} 1000 510 0 0 {name=NB21 model=pmos_lvt l=109n nfin=12}
C {lab_pin.sym} 1020 480 0 1 {name=l65 lab=BD1}
C {lab_pin.sym} 980 510 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 1020 540 0 1 {name=l67 lab=BD1}
C {lab_pin.sym} 1020 510 0 1 {name=l68 lab=VDD}
T {as NB11} 1060 495 0 0 0.15 0.15 {}
C {pfet.sym} 1000 640 0 0 {name=NB22 model=pmos_lvt l=105n nfin=26}
C {lab_pin.sym} 1020 610 0 1 {name=l69 lab=BD2}
C {lab_pin.sym} 980 640 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 1020 670 0 1 {name=l71 lab=BD2}
C {lab_pin.sym} 1020 640 0 1 {name=l72 lab=VDD}
T {as NB12} 1060 625 0 0 0.15 0.15 {}
C {pfet.sym} 1000 770 0 0 {name=NB23 model=pmos_lvt l=105n nfin=54}
C {lab_pin.sym} 1020 740 0 1 {name=l73 lab=BD3}
C {lab_pin.sym} 980 770 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 1020 800 0 1 {name=l75 lab=BD3}
C {lab_pin.sym} 1020 770 0 1 {name=l76 lab=VDD}
T {as NB13} 1060 755 0 0 0.15 0.15 {}
C {pfet.sym} 1000 900 0 0 {name=NB24 model=pmos_lvt l=105n nfin=112}
C {lab_pin.sym} 1020 870 0 1 {name=l77 lab=BD4}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=P2}
C {lab_pin.sym} 1020 930 0 1 {name=l79 lab=BD4}
C {lab_pin.sym} 1020 900 0 1 {name=l80 lab=VDD}
T {as NB14} 1060 885 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -200 0 0 {name=NSP3 model=pmos_slvt l=40n nfin=160}
C {lab_pin.sym} 2020 -230 0 1 {name=l81 lab=PS3}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=SP}
C {lab_pin.sym} 2020 -170 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 -200 0 1 {name=l84 lab=VDD}
T {as NSP1} 2060 -215 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -60 0 0 {name=NP3 model=pmos_slvt l=20n nfin=64}
C {lab_pin.sym} 2020 -90 0 1 {name=l85 lab=P3}
C {lab_pin.sym} 1980 -60 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 2020 -30 0 1 {name=l87 lab=PS3}
C {lab_pin.sym} 2020 -60 0 1 {name=l88 lab=VDD}
T {as NP1} 2060 -75 0 0 0.15 0.15 {}
C {nfet.sym} 2000 80 0 0 {name=NN3 model=nmos_slvt l=20n nfin=48}
C {lab_pin.sym} 2020 50 0 1 {name=l89 lab=P3}
C {lab_pin.sym} 1980 80 0 0 {name=l90 lab=P2}
C {lab_pin.sym} 2020 110 0 1 {name=l91 lab=NS3}
C {lab_pin.sym} 2020 80 0 1 {name=l92 lab=VSS}
T {as NN1} 2060 65 0 0 0.15 0.15 {}
C {nfet.sym} 2000 220 0 0 {name=NSN3 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 2020 190 0 1 {name=l93 lab=NS3}
C {lab_pin.sym} 1980 220 0 0 {name=l94 lab=SN}
C {lab_pin.sym} 2020 250 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=l96 lab=VSS}
T {as NSN1} 2060 205 0 0 0.15 0.15 {}
C {cap.sym} 2400 -200 0 0 {name=CPS3 value=\{wire_cap\}}
C {lab_pin.sym} 2400 -230 0 0 {name=l97 lab=PS3}
C {lab_pin.sym} 2400 -170 0 0 {name=l98 lab=VSS}
T {wire load} 2415 -220 0 0 0.15 0.15 {}
C {cap.sym} 2400 220 0 0 {name=CNS3 value=\{wire_cap\}}
C {lab_pin.sym} 2400 190 0 0 {name=l99 lab=NS3}
C {lab_pin.sym} 2400 250 0 0 {name=l100 lab=VSS}
T {wire load} 2415 200 0 0 0.15 0.15 {}
C {pfet.sym} 2000 380 0 0 {name=NB30 model=pmos_lvt l=105n nfin=6}
C {lab_pin.sym} 2020 350 0 1 {name=l101 lab=BD0}
C {lab_pin.sym} 1980 380 0 0 {name=l102 lab=P3}
C {lab_pin.sym} 2020 410 0 1 {name=l103 lab=BD0}
C {lab_pin.sym} 2020 380 0 1 {name=l104 lab=VDD}
T {as NB10} 2060 365 0 0 0.15 0.15 {}
C {pfet.sym} 2000 510 0 0 {name=NB31 model=pmos_lvt l=109n nfin=12}
C {lab_pin.sym} 2020 480 0 1 {name=l105 lab=BD1}
C {lab_pin.sym} 1980 510 0 0 {name=l106 lab=P3}
C {lab_pin.sym} 2020 540 0 1 {name=l107 lab=BD1}
C {lab_pin.sym} 2020 510 0 1 {name=l108 lab=VDD}
T {as NB11} 2060 495 0 0 0.15 0.15 {}
C {pfet.sym} 2000 640 0 0 {name=NB32 model=pmos_lvt l=105n nfin=26}
C {lab_pin.sym} 2020 610 0 1 {name=l109 lab=BD2}
C {lab_pin.sym} 1980 640 0 0 {name=l110 lab=P3}
C {lab_pin.sym} 2020 670 0 1 {name=l111 lab=BD2}
C {lab_pin.sym} 2020 640 0 1 {name=l112 lab=VDD}
T {as NB12} 2060 625 0 0 0.15 0.15 {}
C {pfet.sym} 2000 770 0 0 {name=NB33 model=pmos_lvt l=105n nfin=54}
C {lab_pin.sym} 2020 740 0 1 {name=l113 lab=BD3}
C {lab_pin.sym} 1980 770 0 0 {name=l114 lab=P3}
C {lab_pin.sym} 2020 800 0 1 {name=l115 lab=BD3}
C {lab_pin.sym} 2020 770 0 1 {name=l116 lab=VDD}
T {as NB13} 2060 755 0 0 0.15 0.15 {}
C {pfet.sym} 2000 900 0 0 {name=NB34 model=pmos_lvt l=105n nfin=112}
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=BD4}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=P3}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=BD4}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=VDD}
T {as NB14} 2060 885 0 0 0.15 0.15 {}
C {pfet.sym} 3000 380 0 0 {name=NDP0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 350 0 1 {name=l121 lab=BI0}
C {lab_pin.sym} 2980 380 0 0 {name=l122 lab=B0}
C {lab_pin.sym} 3020 410 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 3020 380 0 1 {name=l124 lab=VDD}
T {1 fin: the only load on the logic's line} 3060 365 0 0 0.15 0.15 {}
C {nfet.sym} 3000 510 0 0 {name=NDN0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 480 0 1 {name=l125 lab=BI0}
C {lab_pin.sym} 2980 510 0 0 {name=l126 lab=B0}
C {lab_pin.sym} 3020 540 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3020 510 0 1 {name=l128 lab=VSS}
T {as NDP0} 3060 495 0 0 0.15 0.15 {}
C {pfet.sym} 3400 380 0 0 {name=NBP0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3420 350 0 1 {name=l129 lab=BD0}
C {lab_pin.sym} 3380 380 0 0 {name=l130 lab=BI0}
C {lab_pin.sym} 3420 410 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 3420 380 0 1 {name=l132 lab=VDD}
T {2 fins: scaled with the bank, which they switch inside the cell} 3460 365 0 0 0.15 0.15 {}
C {nfet.sym} 3400 510 0 0 {name=NBN0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3420 480 0 1 {name=l133 lab=BD0}
C {lab_pin.sym} 3380 510 0 0 {name=l134 lab=BI0}
C {lab_pin.sym} 3420 540 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3420 510 0 1 {name=l136 lab=VSS}
T {as NBP0} 3460 495 0 0 0.15 0.15 {}
C {cap.sym} 3800 380 0 0 {name=CBI0 value=\{wire_cap\}}
C {lab_pin.sym} 3800 350 0 0 {name=l137 lab=BI0}
C {lab_pin.sym} 3800 410 0 0 {name=l138 lab=VSS}
T {wire load} 3815 360 0 0 0.15 0.15 {}
C {cap.sym} 3950 380 0 0 {name=CBD0 value=\{wire_cap\}}
C {lab_pin.sym} 3950 350 0 0 {name=l139 lab=BD0}
C {lab_pin.sym} 3950 410 0 0 {name=l140 lab=VSS}
T {wire load} 3965 360 0 0 0.15 0.15 {}
C {pfet.sym} 3000 680 0 0 {name=NDP1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 650 0 1 {name=l141 lab=BI1}
C {lab_pin.sym} 2980 680 0 0 {name=l142 lab=B1}
C {lab_pin.sym} 3020 710 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 3020 680 0 1 {name=l144 lab=VDD}
T {as NDP0} 3060 665 0 0 0.15 0.15 {}
C {nfet.sym} 3000 810 0 0 {name=NDN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 780 0 1 {name=l145 lab=BI1}
C {lab_pin.sym} 2980 810 0 0 {name=l146 lab=B1}
C {lab_pin.sym} 3020 840 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3020 810 0 1 {name=l148 lab=VSS}
T {as NDP0} 3060 795 0 0 0.15 0.15 {}
C {pfet.sym} 3400 680 0 0 {name=NBP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3420 650 0 1 {name=l149 lab=BD1}
C {lab_pin.sym} 3380 680 0 0 {name=l150 lab=BI1}
C {lab_pin.sym} 3420 710 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 3420 680 0 1 {name=l152 lab=VDD}
T {2 fins: as NBP0} 3460 665 0 0 0.15 0.15 {}
C {nfet.sym} 3400 810 0 0 {name=NBN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3420 780 0 1 {name=l153 lab=BD1}
C {lab_pin.sym} 3380 810 0 0 {name=l154 lab=BI1}
C {lab_pin.sym} 3420 840 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3420 810 0 1 {name=l156 lab=VSS}
T {as NBP1} 3460 795 0 0 0.15 0.15 {}
C {cap.sym} 3800 680 0 0 {name=CBI1 value=\{wire_cap\}}
C {lab_pin.sym} 3800 650 0 0 {name=l157 lab=BI1}
C {lab_pin.sym} 3800 710 0 0 {name=l158 lab=VSS}
T {wire load} 3815 660 0 0 0.15 0.15 {}
C {cap.sym} 3950 680 0 0 {name=CBD1 value=\{wire_cap\}}
C {lab_pin.sym} 3950 650 0 0 {name=l159 lab=BD1}
C {lab_pin.sym} 3950 710 0 0 {name=l160 lab=VSS}
T {wire load} 3965 660 0 0 0.15 0.15 {}
C {pfet.sym} 3000 980 0 0 {name=NDP2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 950 0 1 {name=l161 lab=BI2}
C {lab_pin.sym} 2980 980 0 0 {name=l162 lab=B2}
C {lab_pin.sym} 3020 1010 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 3020 980 0 1 {name=l164 lab=VDD}
T {as NDP0} 3060 965 0 0 0.15 0.15 {}
C {nfet.sym} 3000 1110 0 0 {name=NDN2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1080 0 1 {name=l165 lab=BI2}
C {lab_pin.sym} 2980 1110 0 0 {name=l166 lab=B2}
C {lab_pin.sym} 3020 1140 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3020 1110 0 1 {name=l168 lab=VSS}
T {as NDP0} 3060 1095 0 0 0.15 0.15 {}
C {pfet.sym} 3400 980 0 0 {name=NBP2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3420 950 0 1 {name=l169 lab=BD2}
C {lab_pin.sym} 3380 980 0 0 {name=l170 lab=BI2}
C {lab_pin.sym} 3420 1010 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 3420 980 0 1 {name=l172 lab=VDD}
T {4 fins: scaled with the bank} 3460 965 0 0 0.15 0.15 {}
C {nfet.sym} 3400 1110 0 0 {name=NBN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 3420 1080 0 1 {name=l173 lab=BD2}
C {lab_pin.sym} 3380 1110 0 0 {name=l174 lab=BI2}
C {lab_pin.sym} 3420 1140 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 3420 1110 0 1 {name=l176 lab=VSS}
T {as NBP2} 3460 1095 0 0 0.15 0.15 {}
C {cap.sym} 3800 980 0 0 {name=CBI2 value=\{wire_cap\}}
C {lab_pin.sym} 3800 950 0 0 {name=l177 lab=BI2}
C {lab_pin.sym} 3800 1010 0 0 {name=l178 lab=VSS}
T {wire load} 3815 960 0 0 0.15 0.15 {}
C {cap.sym} 3950 980 0 0 {name=CBD2 value=\{wire_cap\}}
C {lab_pin.sym} 3950 950 0 0 {name=l179 lab=BD2}
C {lab_pin.sym} 3950 1010 0 0 {name=l180 lab=VSS}
T {wire load} 3965 960 0 0 0.15 0.15 {}
C {pfet.sym} 3000 1280 0 0 {name=NDP3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1250 0 1 {name=l181 lab=BI3}
C {lab_pin.sym} 2980 1280 0 0 {name=l182 lab=B3}
C {lab_pin.sym} 3020 1310 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 3020 1280 0 1 {name=l184 lab=VDD}
T {as NDP0} 3060 1265 0 0 0.15 0.15 {}
C {nfet.sym} 3000 1410 0 0 {name=NDN3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1380 0 1 {name=l185 lab=BI3}
C {lab_pin.sym} 2980 1410 0 0 {name=l186 lab=B3}
C {lab_pin.sym} 3020 1440 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3020 1410 0 1 {name=l188 lab=VSS}
T {as NDP0} 3060 1395 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1280 0 0 {name=NBP3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3420 1250 0 1 {name=l189 lab=BD3}
C {lab_pin.sym} 3380 1280 0 0 {name=l190 lab=BI3}
C {lab_pin.sym} 3420 1310 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 3420 1280 0 1 {name=l192 lab=VDD}
T {8 fins: scaled with the bank} 3460 1265 0 0 0.15 0.15 {}
C {nfet.sym} 3400 1410 0 0 {name=NBN3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3420 1380 0 1 {name=l193 lab=BD3}
C {lab_pin.sym} 3380 1410 0 0 {name=l194 lab=BI3}
C {lab_pin.sym} 3420 1440 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 3420 1410 0 1 {name=l196 lab=VSS}
T {as NBP3} 3460 1395 0 0 0.15 0.15 {}
C {cap.sym} 3800 1280 0 0 {name=CBI3 value=\{wire_cap\}}
C {lab_pin.sym} 3800 1250 0 0 {name=l197 lab=BI3}
C {lab_pin.sym} 3800 1310 0 0 {name=l198 lab=VSS}
T {wire load} 3815 1260 0 0 0.15 0.15 {}
C {cap.sym} 3950 1280 0 0 {name=CBD3 value=\{wire_cap\}}
C {lab_pin.sym} 3950 1250 0 0 {name=l199 lab=BD3}
C {lab_pin.sym} 3950 1310 0 0 {name=l200 lab=VSS}
T {wire load} 3965 1260 0 0 0.15 0.15 {}
C {pfet.sym} 3000 1580 0 0 {name=NDP4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1550 0 1 {name=l201 lab=BI4}
C {lab_pin.sym} 2980 1580 0 0 {name=l202 lab=B4}
C {lab_pin.sym} 3020 1610 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 3020 1580 0 1 {name=l204 lab=VDD}
T {as NDP0} 3060 1565 0 0 0.15 0.15 {}
C {nfet.sym} 3000 1710 0 0 {name=NDN4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 3020 1680 0 1 {name=l205 lab=BI4}
C {lab_pin.sym} 2980 1710 0 0 {name=l206 lab=B4}
C {lab_pin.sym} 3020 1740 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3020 1710 0 1 {name=l208 lab=VSS}
T {as NDP0} 3060 1695 0 0 0.15 0.15 {}
C {pfet.sym} 3400 1580 0 0 {name=NBP4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3420 1550 0 1 {name=l209 lab=BD4}
C {lab_pin.sym} 3380 1580 0 0 {name=l210 lab=BI4}
C {lab_pin.sym} 3420 1610 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 3420 1580 0 1 {name=l212 lab=VDD}
T {16 fins: scaled with the bank} 3460 1565 0 0 0.15 0.15 {}
C {nfet.sym} 3400 1710 0 0 {name=NBN4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3420 1680 0 1 {name=l213 lab=BD4}
C {lab_pin.sym} 3380 1710 0 0 {name=l214 lab=BI4}
C {lab_pin.sym} 3420 1740 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3420 1710 0 1 {name=l216 lab=VSS}
T {as NBP4} 3460 1695 0 0 0.15 0.15 {}
C {cap.sym} 3800 1580 0 0 {name=CBI4 value=\{wire_cap\}}
C {lab_pin.sym} 3800 1550 0 0 {name=l217 lab=BI4}
C {lab_pin.sym} 3800 1610 0 0 {name=l218 lab=VSS}
T {wire load} 3815 1560 0 0 0.15 0.15 {}
C {cap.sym} 3950 1580 0 0 {name=CBD4 value=\{wire_cap\}}
C {lab_pin.sym} 3950 1550 0 0 {name=l219 lab=BD4}
C {lab_pin.sym} 3950 1610 0 0 {name=l220 lab=VSS}
T {wire load} 3965 1560 0 0 0.15 0.15 {}
