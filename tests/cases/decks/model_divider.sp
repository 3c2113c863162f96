model bench divider delay
.include <run>/header.spice
.include <run>/cells.spice
.options method=trap

vdd vdd 0 {vdd}
vpin_s0 drive_s0 0 0
rpin_s0 drive_s0 s0 1k
vpin_s1 drive_s1 0 {vdd}
rpin_s1 drive_s1 s1 1k
vpin_ref drive_ref 0 0
rpin_ref drive_ref ref 1k
vpin_long drive_long 0 0
rpin_long drive_long long 1k
vclk clksource 0 pulse(0 {vdd} 8.333333e-11 2.000e-11 2.000e-11 6.333333e-11 1.666667e-10)
rclk clksource prescale 200

xtspc4  vdd 0 prescale quarter tspc4
xdiv456 vdd 0 quarter s0 s1 fbclk div456
xpfd    vdd 0 ref fbclk long up upb dn dnb pfd
xarb    vdd 0 ref fbclk late arbiter
cup  up  0 1f
cupb upb 0 1f
cdn  dn  0 1f
cdnb dnb 0 1f

cw1 prescale 0 {wire_cap}
cw2 quarter  0 {wire_cap}
cw3 fbclk    0 {wire_cap}
cw4 late     0 {wire_cap}
.save v(prescale) v(quarter) v(fbclk)
.control
tran 1.500e-12 1.200000e-08 0 1.500e-12 uic
set wr_singlescale
set wr_vecnames
wrdata divider24.txt v(prescale) v(quarter) v(fbclk)
echo blendt run end
.endc
.end
