v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring.sch    Three-stage current-starved ring with band bank} -400 -420 0 0 0.3 0.3 {}
T {Every stage is starved on both sides: SP sets the PMOS current and SN the NMOS current.} -400 -380 0 0 0.2 0.2 {}
T {Each stage output carries a bank of PMOS capacitors, gate on the output, source and drain on the band bit.} -400 -355 0 0 0.2 0.2 {}
T {A bit at 1 inverts their channels over the lower part of the swing and adds the unit. At 0 only the fringe remains.} -400 -330 0 0 0.2 0.2 {}
T {Units are 4, 8, 16, 32 and 64 fins at 90 nm, so code 0 (B4..B0 = 00000) is the fastest band.} -400 -305 0 0 0.2 0.2 {}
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
C {pfet.sym} 0 -200 0 0 {name=NSP1 model=pmos_slvt l=40n nfin=80}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=PS1}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {80 fins: twice the v2i SP diode, slvt for a low Vsg} 60 -215 0 0 0.15 0.15 {}
C {pfet.sym} 0 -60 0 0 {name=NP1 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 -90 0 1 {name=l5 lab=P1}
C {lab_pin.sym} -20 -60 0 0 {name=l6 lab=P3}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=PS1}
C {lab_pin.sym} 20 -60 0 1 {name=l8 lab=VDD}
T {slvt at 20n: at 40n band 0 loses 20% and pushing rises} 60 -75 0 0 0.15 0.15 {}
C {nfet.sym} 0 80 0 0 {name=NN1 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=P1}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=P3}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=NS1}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
T {24 fins: balances the NP1 rise and fall} 60 65 0 0 0.15 0.15 {}
C {nfet.sym} 0 220 0 0 {name=NSN1 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=NS1}
C {lab_pin.sym} -20 220 0 0 {name=l14 lab=SN}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSS}
T {32 fins: twice the v2i SN diode} 60 205 0 0 0.15 0.15 {}
C {cap.sym} 400 -200 0 0 {name=CPS1 value=\{wire_cap\}}
C {lab_pin.sym} 400 -230 0 0 {name=l17 lab=PS1}
C {lab_pin.sym} 400 -170 0 0 {name=l18 lab=VSS}
T {wire load} 415 -220 0 0 0.15 0.15 {}
C {cap.sym} 400 220 0 0 {name=CNS1 value=\{wire_cap\}}
C {lab_pin.sym} 400 190 0 0 {name=l19 lab=NS1}
C {lab_pin.sym} 400 250 0 0 {name=l20 lab=VSS}
T {wire load} 415 200 0 0 0.15 0.15 {}
C {pfet.sym} 0 380 0 0 {name=NB10 model=pmos_lvt l=90n nfin=4}
C {lab_pin.sym} 20 350 0 1 {name=l21 lab=B0}
C {lab_pin.sym} -20 380 0 0 {name=l22 lab=P1}
C {lab_pin.sym} 20 410 0 1 {name=l23 lab=B0}
C {lab_pin.sym} 20 380 0 1 {name=l24 lab=VDD}
T {Cu, 4 fins at 90n: first band step 7.5% at ff, 6.3% at tt} 60 365 0 0 0.15 0.15 {}
C {pfet.sym} 0 510 0 0 {name=NB11 model=pmos_lvt l=90n nfin=8}
C {lab_pin.sym} 20 480 0 1 {name=l25 lab=B1}
C {lab_pin.sym} -20 510 0 0 {name=l26 lab=P1}
C {lab_pin.sym} 20 540 0 1 {name=l27 lab=B1}
C {lab_pin.sym} 20 510 0 1 {name=l28 lab=VDD}
T {2 Cu} 60 495 0 0 0.15 0.15 {}
C {pfet.sym} 0 640 0 0 {name=NB12 model=pmos_lvt l=90n nfin=16}
C {lab_pin.sym} 20 610 0 1 {name=l29 lab=B2}
C {lab_pin.sym} -20 640 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 20 670 0 1 {name=l31 lab=B2}
C {lab_pin.sym} 20 640 0 1 {name=l32 lab=VDD}
T {4 Cu} 60 625 0 0 0.15 0.15 {}
C {pfet.sym} 0 770 0 0 {name=NB13 model=pmos_lvt l=90n nfin=32}
C {lab_pin.sym} 20 740 0 1 {name=l33 lab=B3}
C {lab_pin.sym} -20 770 0 0 {name=l34 lab=P1}
C {lab_pin.sym} 20 800 0 1 {name=l35 lab=B3}
C {lab_pin.sym} 20 770 0 1 {name=l36 lab=VDD}
T {8 Cu} 60 755 0 0 0.15 0.15 {}
C {pfet.sym} 0 900 0 0 {name=NB14 model=pmos_lvt l=90n nfin=64}
C {lab_pin.sym} 20 870 0 1 {name=l37 lab=B4}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=P1}
C {lab_pin.sym} 20 930 0 1 {name=l39 lab=B4}
C {lab_pin.sym} 20 900 0 1 {name=l40 lab=VDD}
T {16 Cu} 60 885 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -200 0 0 {name=NSP2 model=pmos_slvt l=40n nfin=80}
C {lab_pin.sym} 1020 -230 0 1 {name=l41 lab=PS2}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=SP}
C {lab_pin.sym} 1020 -170 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VDD}
T {as NSP1} 1060 -215 0 0 0.15 0.15 {}
C {pfet.sym} 1000 -60 0 0 {name=NP2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 1020 -90 0 1 {name=l45 lab=P2}
C {lab_pin.sym} 980 -60 0 0 {name=l46 lab=P1}
C {lab_pin.sym} 1020 -30 0 1 {name=l47 lab=PS2}
C {lab_pin.sym} 1020 -60 0 1 {name=l48 lab=VDD}
T {as NP1} 1060 -75 0 0 0.15 0.15 {}
C {nfet.sym} 1000 80 0 0 {name=NN2 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 1020 50 0 1 {name=l49 lab=P2}
C {lab_pin.sym} 980 80 0 0 {name=l50 lab=P1}
C {lab_pin.sym} 1020 110 0 1 {name=l51 lab=NS2}
C {lab_pin.sym} 1020 80 0 1 {name=l52 lab=VSS}
T {as NN1} 1060 65 0 0 0.15 0.15 {}
C {nfet.sym} 1000 220 0 0 {name=NSN2 model=nmos_lvt l=40n nfin=32}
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
C {pfet.sym} 1000 380 0 0 {name=NB20 model=pmos_lvt l=90n nfin=4}
C {lab_pin.sym} 1020 350 0 1 {name=l61 lab=B0}
C {lab_pin.sym} 980 380 0 0 {name=l62 lab=P2}
C {lab_pin.sym} 1020 410 0 1 {name=l63 lab=B0}
C {lab_pin.sym} 1020 380 0 1 {name=l64 lab=VDD}
T {as NB10} 1060 365 0 0 0.15 0.15 {}
C {pfet.sym} 1000 510 0 0 {name=NB21 model=pmos_lvt l=90n nfin=8}
C {lab_pin.sym} 1020 480 0 1 {name=l65 lab=B1}
C {lab_pin.sym} 980 510 0 0 {name=l66 lab=P2}
C {lab_pin.sym} 1020 540 0 1 {name=l67 lab=B1}
C {lab_pin.sym} 1020 510 0 1 {name=l68 lab=VDD}
T {as NB11} 1060 495 0 0 0.15 0.15 {}
C {pfet.sym} 1000 640 0 0 {name=NB22 model=pmos_lvt l=90n nfin=16}
C {lab_pin.sym} 1020 610 0 1 {name=l69 lab=B2}
C {lab_pin.sym} 980 640 0 0 {name=l70 lab=P2}
C {lab_pin.sym} 1020 670 0 1 {name=l71 lab=B2}
C {lab_pin.sym} 1020 640 0 1 {name=l72 lab=VDD}
T {as NB12} 1060 625 0 0 0.15 0.15 {}
C {pfet.sym} 1000 770 0 0 {name=NB23 model=pmos_lvt l=90n nfin=32}
C {lab_pin.sym} 1020 740 0 1 {name=l73 lab=B3}
C {lab_pin.sym} 980 770 0 0 {name=l74 lab=P2}
C {lab_pin.sym} 1020 800 0 1 {name=l75 lab=B3}
C {lab_pin.sym} 1020 770 0 1 {name=l76 lab=VDD}
T {as NB13} 1060 755 0 0 0.15 0.15 {}
C {pfet.sym} 1000 900 0 0 {name=NB24 model=pmos_lvt l=90n nfin=64}
C {lab_pin.sym} 1020 870 0 1 {name=l77 lab=B4}
C {lab_pin.sym} 980 900 0 0 {name=l78 lab=P2}
C {lab_pin.sym} 1020 930 0 1 {name=l79 lab=B4}
C {lab_pin.sym} 1020 900 0 1 {name=l80 lab=VDD}
T {as NB14} 1060 885 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -200 0 0 {name=NSP3 model=pmos_slvt l=40n nfin=80}
C {lab_pin.sym} 2020 -230 0 1 {name=l81 lab=PS3}
C {lab_pin.sym} 1980 -200 0 0 {name=l82 lab=SP}
C {lab_pin.sym} 2020 -170 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2020 -200 0 1 {name=l84 lab=VDD}
T {as NSP1} 2060 -215 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -60 0 0 {name=NP3 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 2020 -90 0 1 {name=l85 lab=P3}
C {lab_pin.sym} 1980 -60 0 0 {name=l86 lab=P2}
C {lab_pin.sym} 2020 -30 0 1 {name=l87 lab=PS3}
C {lab_pin.sym} 2020 -60 0 1 {name=l88 lab=VDD}
T {as NP1} 2060 -75 0 0 0.15 0.15 {}
C {nfet.sym} 2000 80 0 0 {name=NN3 model=nmos_slvt l=20n nfin=24}
C {lab_pin.sym} 2020 50 0 1 {name=l89 lab=P3}
C {lab_pin.sym} 1980 80 0 0 {name=l90 lab=P2}
C {lab_pin.sym} 2020 110 0 1 {name=l91 lab=NS3}
C {lab_pin.sym} 2020 80 0 1 {name=l92 lab=VSS}
T {as NN1} 2060 65 0 0 0.15 0.15 {}
C {nfet.sym} 2000 220 0 0 {name=NSN3 model=nmos_lvt l=40n nfin=32}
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
C {pfet.sym} 2000 380 0 0 {name=NB30 model=pmos_lvt l=90n nfin=4}
C {lab_pin.sym} 2020 350 0 1 {name=l101 lab=B0}
C {lab_pin.sym} 1980 380 0 0 {name=l102 lab=P3}
C {lab_pin.sym} 2020 410 0 1 {name=l103 lab=B0}
C {lab_pin.sym} 2020 380 0 1 {name=l104 lab=VDD}
T {as NB10} 2060 365 0 0 0.15 0.15 {}
C {pfet.sym} 2000 510 0 0 {name=NB31 model=pmos_lvt l=90n nfin=8}
C {lab_pin.sym} 2020 480 0 1 {name=l105 lab=B1}
C {lab_pin.sym} 1980 510 0 0 {name=l106 lab=P3}
C {lab_pin.sym} 2020 540 0 1 {name=l107 lab=B1}
C {lab_pin.sym} 2020 510 0 1 {name=l108 lab=VDD}
T {as NB11} 2060 495 0 0 0.15 0.15 {}
C {pfet.sym} 2000 640 0 0 {name=NB32 model=pmos_lvt l=90n nfin=16}
C {lab_pin.sym} 2020 610 0 1 {name=l109 lab=B2}
C {lab_pin.sym} 1980 640 0 0 {name=l110 lab=P3}
C {lab_pin.sym} 2020 670 0 1 {name=l111 lab=B2}
C {lab_pin.sym} 2020 640 0 1 {name=l112 lab=VDD}
T {as NB12} 2060 625 0 0 0.15 0.15 {}
C {pfet.sym} 2000 770 0 0 {name=NB33 model=pmos_lvt l=90n nfin=32}
C {lab_pin.sym} 2020 740 0 1 {name=l113 lab=B3}
C {lab_pin.sym} 1980 770 0 0 {name=l114 lab=P3}
C {lab_pin.sym} 2020 800 0 1 {name=l115 lab=B3}
C {lab_pin.sym} 2020 770 0 1 {name=l116 lab=VDD}
T {as NB13} 2060 755 0 0 0.15 0.15 {}
C {pfet.sym} 2000 900 0 0 {name=NB34 model=pmos_lvt l=90n nfin=64}
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=B4}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=P3}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=B4}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=VDD}
T {as NB14} 2060 885 0 0 0.15 0.15 {}
