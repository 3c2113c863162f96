v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i.sch    Cascoded V-to-I with supply-tracking fixed current} -400 -420 0 0 0.3 0.3 {}
T {The ring current is Ifix + Ictl. NFIX copies the RBIAS current and NCTL turns Vctrl into current through RDEG.} -400 -380 0 0 0.2 0.2 {}
T {Both legs are cascoded into the SP diode, and NPM copies the sum into the SN diode.} -400 -355 0 0 0.2 0.2 {}
T {VCAS sits one NNV gate drop above SP, so the cascode sources follow SP and keep NCTL and NCASC saturated from 0.27 to 0.43 V.} -400 -330 0 0 0.2 0.2 {}
T {RCAS holds VCAS up while SP is at VDD, so the cell cannot rest at zero current.} -400 -305 0 0 0.2 0.2 {}
T {The ring's starving gates pass the noise of SN and SP undivided. Every device but NFIX is eight times its first size at the same density, so the noise relative to the ring current is sqrt(8) lower.} -400 -280 0 0 0.2 0.2 {}
C {iopin.sym} -360 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -210 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -180 0 0 {name=p3 lab=VCTRL}
C {iopin.sym} -360 -150 0 0 {name=p4 lab=RBIAS}
C {opin.sym} -360 -120 0 0 {name=p5 lab=SN}
C {opin.sym} -360 -90 0 0 {name=p6 lab=SP}
C {pfet.sym} 0 -100 0 0 {name=NPD model=pmos_slvt l=40n nfin=320}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=SP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SP}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {320 fins: twice each ring NSP, Vsg near 0.27 V} 60 -115 0 0 0.15 0.15 {}
C {pfet.sym} 500 -100 0 0 {name=NPM model=pmos_slvt l=40n nfin=320}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=SN}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=SP}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=VDD}
T {matches NPD, copies the sum into the SN diode} 560 -115 0 0 0.15 0.15 {}
C {nfet.sym} 500 100 0 0 {name=NND model=nmos_lvt l=40n nfin=128}
C {lab_pin.sym} 520 70 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 480 100 0 0 {name=l10 lab=SN}
C {lab_pin.sym} 520 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l12 lab=VSS}
T {128 fins: twice each ring NSN} 560 85 0 0 0.15 0.15 {}
C {nfet.sym} 0 100 0 0 {name=NCASF model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=SP}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=VCAS}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=FA}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {256 fins: FA high enough for NFIX at 125 C} 60 85 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=NFIX model=nmos_slvt l=40n nfin=256}
C {lab_pin.sym} 20 210 0 1 {name=l17 lab=FA}
C {lab_pin.sym} -20 240 0 0 {name=l18 lab=RBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l20 lab=VSS}
T {twice the bias diode N26 and of its kind, Ifix near 0.45 mA} 60 225 0 0 0.15 0.15 {}
C {nfet.sym} -300 100 0 0 {name=NCASC model=nmos_rvt l=40n nfin=384}
C {lab_pin.sym} -280 70 0 1 {name=l21 lab=SP}
C {lab_pin.sym} -320 100 0 0 {name=l22 lab=VCAS}
C {lab_pin.sym} -280 130 0 1 {name=l23 lab=FB}
C {lab_pin.sym} -280 100 0 1 {name=l24 lab=VSS}
T {rvt: its Vgs less NNV's is its own Vds, about 15 mV over Vdsat at ss} -240 85 0 0 0.15 0.15 {}
C {nfet.sym} -300 240 0 0 {name=NCTL model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} -280 210 0 1 {name=l25 lab=FB}
C {lab_pin.sym} -320 240 0 0 {name=l26 lab=VCTRL}
C {lab_pin.sym} -280 270 0 1 {name=l27 lab=DEG}
C {lab_pin.sym} -280 240 0 1 {name=l28 lab=VSS}
T {lvt, 64 fins: a higher Vgs lowers DEG, which leaves room for NCASC at ss} -240 225 0 0 0.15 0.15 {}
C {res.sym} -300 380 0 0 {name=RDEG value=\{812.5*res_scale\}}
C {lab_pin.sym} -300 350 0 0 {name=l29 lab=DEG}
C {lab_pin.sym} -300 410 0 0 {name=l30 lab=VSS}
T {degeneration, sets kappa near 1.3 /V} -285 360 0 0 0.15 0.15 {}
C {nfet.sym} 900 100 0 0 {name=NNV model=nmos_lvt l=40n nfin=256}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=VCAS}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=VCAS}
C {lab_pin.sym} 920 130 0 1 {name=l33 lab=SP}
C {lab_pin.sym} 920 100 0 1 {name=l34 lab=VSS}
T {diode on SP at under half the current density of NCASC} 960 85 0 0 0.15 0.15 {}
C {res.sym} 900 -100 0 0 {name=RCAS value=\{12.5k*res_scale\}}
C {lab_pin.sym} 900 -130 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 900 -70 0 0 {name=l36 lab=VCAS}
T {feeds NNV near 7 uA; a resistor because about 0.1 V is left above VCAS at ss} 915 -120 0 0 0.15 0.15 {}
C {cap.sym} 1300 200 0 0 {name=CFA value=\{wire_cap\}}
C {lab_pin.sym} 1300 170 0 0 {name=l37 lab=FA}
C {lab_pin.sym} 1300 230 0 0 {name=l38 lab=VSS}
T {wire load} 1315 180 0 0 0.15 0.15 {}
C {cap.sym} 1450 200 0 0 {name=CFB value=\{wire_cap\}}
C {lab_pin.sym} 1450 170 0 0 {name=l39 lab=FB}
C {lab_pin.sym} 1450 230 0 0 {name=l40 lab=VSS}
T {wire load} 1465 180 0 0 0.15 0.15 {}
C {cap.sym} 1600 200 0 0 {name=CDEG value=\{wire_cap\}}
C {lab_pin.sym} 1600 170 0 0 {name=l41 lab=DEG}
C {lab_pin.sym} 1600 230 0 0 {name=l42 lab=VSS}
T {wire load} 1615 180 0 0 0.15 0.15 {}
C {cap.sym} 1750 200 0 0 {name=CVCAS value=\{wire_cap\}}
C {lab_pin.sym} 1750 170 0 0 {name=l43 lab=VCAS}
C {lab_pin.sym} 1750 230 0 0 {name=l44 lab=VSS}
T {wire load} 1765 180 0 0 0.15 0.15 {}
