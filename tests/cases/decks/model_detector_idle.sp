model bench detector idle state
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
vref refsource 0 pwl(0 0 1.000000e-10 0 1.200000e-10 {vdd} 5.000000e-10 {vdd} 5.200000e-10 0)
rref refsource refin 200
vfb  fbsource  0 pwl(0 0 1.000000e-10 0 1.200000e-10 {vdd} 5.000000e-10 {vdd} 5.200000e-10 0)
rfb  fbsource  fbin  200
xrefbuf vdd 0 refin refclk refbuf
xfbbuf  vdd 0 fbin  fbclk  refbuf
xpfd vdd 0 refclk fbclk long up upb dn dnb pfd
xarb vdd 0 refclk fbclk late arbiter

cw1 refclk 0 {wire_cap}
cw2 fbclk  0 {wire_cap}
cw3 up     0 {wire_cap}
cw4 upb    0 {wire_cap}
cw5 dn     0 {wire_cap}
cw6 dnb    0 {wire_cap}
cw7 late   0 {wire_cap}
.control
tran 1.500e-12 1.000000e-09 9.800000e-10 1.500e-12 uic
set filetype=ascii
write detector_idle.raw
echo blendt run end
.endc
.end
