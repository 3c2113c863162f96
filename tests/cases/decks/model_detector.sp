model bench detector reset
.include <run>/header.spice
.include <run>/cells.spice
.options method=trap

vdd vdd 0 {vdd}
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
vpin_long drive_long 0 0
rpin_long drive_long long 1k
vpin_en drive_en 0 {vdd}
rpin_en drive_en en 1k
vpin_t0 drive_t0 0 0
rpin_t0 drive_t0 t0 1k
vpin_t1 drive_t1 0 0
rpin_t1 drive_t1 t1 1k
vpin_t2 drive_t2 0 0
rpin_t2 drive_t2 t2 1k
vpin_t3 drive_t3 0 0
rpin_t3 drive_t3 t3 1k
vpin_t4 drive_t4 0 0
rpin_t4 drive_t4 t4 1k
vpin_t5 drive_t5 0 {vdd}
rpin_t5 drive_t5 t5 1k
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias

* FB comes through a refbuf, standing in for div456's output stage
vref refsource 0 pwl(0 0 1.500000e-08 0 1.502000e-08 {vdd} 1.540000e-08 {vdd} 1.542000e-08 0 1.600000e-08 0 1.602000e-08 {vdd} 1.640000e-08 {vdd} 1.642000e-08 0 2.010000e-08 0 2.012000e-08 {vdd} 2.050000e-08 {vdd} 2.052000e-08 0)
rref refsource refin 200
vfb  fbsource  0 pwl(0 0 1.500000e-08 0 1.502000e-08 {vdd} 1.540000e-08 {vdd} 1.542000e-08 0 1.600000e-08 0 1.602000e-08 {vdd} 1.640000e-08 {vdd} 1.642000e-08 0 2.000000e-08 0 2.002000e-08 {vdd} 2.040000e-08 {vdd} 2.042000e-08 0)
rfb  fbsource  fbin  200
xrefbuf vdd 0 refin refclk refbuf
xfbbuf  vdd 0 fbin  fbclk  refbuf
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas vctrl cp
vout vctrl 0 0.350000

cw1 refclk 0 {wire_cap}
cw2 fbclk  0 {wire_cap}
cw3 up     0 {wire_cap}
cw4 upb    0 {wire_cap}
cw5 dn     0 {wire_cap}
cw6 dnb    0 {wire_cap}
cw7 late   0 {wire_cap}
cw8 nbias  0 {wire_cap}
cw9 ncas   0 {wire_cap}
cw10 pbias 0 {wire_cap}
cw11 pcas  0 {wire_cap}

* The operating point is found with every node but the devices' own held at
* these levels. Under uic those internal nodes started at 0 V and kicked PBIAS
* by 0.6 V, which took 16 ns to settle.
.ic v(pbias)=0.410000 v(xc.nip)=0.310000
.save v(refclk) v(fbclk) v(up) v(dn) i(vout)
.control
tran 1.500e-12 4.800000e-08 0 1.500e-12
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(refclk) v(fbclk) v(up) v(dn) i(vout)
echo blendt run end
.endc
.end
