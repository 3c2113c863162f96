spur bench lead 3.000 ps
.include <run>/header.spice
.include <run>/cells.spice
.options method=trap chgtol=1e-18 trtol=1

vdd vdd 0 {vdd}
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
vpin_long drive_long 0 0
rpin_long drive_long long 1k
vpin_en drive_en 0 {vdd}
rpin_en drive_en en 1k
vpin_hold drive_hold 0 0
rpin_hold drive_hold hold 1k
vpin_holdb drive_holdb 0 {vdd}
rpin_holdb drive_holdb holdb 1k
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
vref refsource 0 pulse(0 {vdd} 1.000000e-09 2.000e-11 2.000e-11 1.980000e-09 4.000000e-09)
rref refsource refin 200
vfb fbsource 0 pulse(0 {vdd} 1.003000e-09 2.000e-11 2.000e-11 1.980000e-09 4.000000e-09)
rfb fbsource fbin 200
xrefbuf vdd 0 refin refclk refbuf
xfbbuf  vdd 0 fbin  fbclk  refbuf
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas pumpout cp

* a 0 V source reads the pump current into the filter
vsense pumpout vctrl 0
xlpf 0 vctrl hold holdb vhalf lpf

* v2i loads VCTRL as in the core; its outputs drive no ring
xv2i vdd 0 vctrl rbias sn sp v2i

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
cw12 vctrl 0 {wire_cap}
cw13 sn    0 {wire_cap}
cw14 sp    0 {wire_cap}
cw15 rbias 0 {wire_cap}
.ic v(vctrl)=0.350000 v(xc.nip)=0.300000
.save v(vctrl) i(vsense) v(late)
.control
tran 1.000e-12 1.700750e-08 0 3.000e-11 uic
set wr_singlescale
set wr_vecnames
wrdata spur.txt v(vctrl) i(vsense) v(late)
echo blendt run end
.endc
.end
