model bench ring band 5
.include <run>/header.spice
.include <run>/cells.spice
.options method=trap trtol=20

vdd  vdd  0 {vdd}
vpin_b0 drive_b0 0 {vdd}
rpin_b0 drive_b0 b0 1k
vpin_b1 drive_b1 0 0
rpin_b1 drive_b1 b1 1k
vpin_b2 drive_b2 0 {vdd}
rpin_b2 drive_b2 b2 1k
vpin_b3 drive_b3 0 0
rpin_b3 drive_b3 b3 1k
vpin_b4 drive_b4 0 0
rpin_b4 drive_b4 b4 1k
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
xbias vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
rcs vhalf vctrl 1k

xv2i  vdd 0 vctrl rbias sn sp v2i
xring vdd 0 sn sp b0 b1 b2 b3 b4 p1 p2 p3 ring
xout  vdd 0 p1 clkout outbuf
xtap  vdd 0 p2 pclk tapbuf
xdum  vdd 0 p3 pdum tapbuf
croot clkout 0 20f
cpre  pclk   0 0.5f
cdum  pdum   0 0.5f

cw1 p1    0 {wire_cap}
cw2 p2    0 {wire_cap}
cw3 p3    0 {wire_cap}
cw4 sn    0 {wire_cap}
cw5 sp    0 {wire_cap}
cw6 rbias 0 {wire_cap}
cw7 vctrl 0 {wire_cap}
cw8 vhalf 0 {wire_cap}

* The ring's operating point is its metastable state, so the run starts
* from these tap levels with every other node at 0 V.
.ic v(p1)=0 v(p2)={vdd} v(p3)=0
.save v(p1) v(vctrl)
.control
tran 1.500e-12 1.100000e-09 0 1.500e-12 uic
set wr_singlescale
set wr_vecnames
wrdata ring01.txt v(p1) v(vctrl)
echo blendt run end
.endc
.end
