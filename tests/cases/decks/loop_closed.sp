loop bench closed loop
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=0.1f

.include "cells.spice"
.include "<root>/spice/blendt_core.sp"

vdd vdd 0 {vdd}
xcore vdd 0 refin clkout refclk fbclk late b0 b1 b2 b3 b4 t0 t1 t2
+ t3 t4 t5 s0 s1 hold holdb pumpen long pdn vctrl blendt_core
cload clkout 0 20f
vpin_b0 drive_b0 0 0
rpin_b0 drive_b0 b0 1k
vpin_b1 drive_b1 0 {vdd}
rpin_b1 drive_b1 b1 1k
vpin_b2 drive_b2 0 0
rpin_b2 drive_b2 b2 1k
vpin_b3 drive_b3 0 {vdd}
rpin_b3 drive_b3 b3 1k
vpin_b4 drive_b4 0 0
rpin_b4 drive_b4 b4 1k
vpin_t0 drive_t0 0 {vdd}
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
vpin_s0 drive_s0 0 0
rpin_s0 drive_s0 s0 1k
vpin_s1 drive_s1 0 {vdd}
rpin_s1 drive_s1 s1 1k
vpin_hold drive_hold 0 0
rpin_hold drive_hold hold 1k
vpin_holdb drive_holdb 0 {vdd}
rpin_holdb drive_holdb holdb 1k
vpin_long drive_long 0 0
rpin_long drive_long long 1k
vpin_pdn drive_pdn 0 0
rpin_pdn drive_pdn pdn 1k
vpin_pumpen drive_pumpen 0 pwl(0 0 2.300000e-08 0 2.302000e-08 {vdd})
rpin_pumpen drive_pumpen pumpen 1k
vref refsource 0 pwl(0 0 5.000000e-10 0 5.200000e-10 {vdd} 2.500000e-09 {vdd} 2.520000e-09 0 2.200000e-08 0 2.202000e-08 {vdd} 2.260000e-08 {vdd} 2.262000e-08 0 2.600000e-08 0 2.602000e-08 {vdd} 2.800000e-08 {vdd} 2.802000e-08 0 3.000000e-08 0 3.002000e-08 {vdd} 3.200000e-08 {vdd} 3.202000e-08 0 3.400000e-08 0 3.402000e-08 {vdd} 3.600000e-08 {vdd} 3.602000e-08 0)
rref refsource refin 200
.ic v(vctrl)=0.360000 v(xcore.xlpf.zero)=0.361000 v(xcore.pbias)=0.430000
* The run starts from the presets with every other node at 0 V (uic),
* because the operating point of the dynamic nodes and of the bank's
* floating capacitor plates is singular.
.options method=trap
.save v(refclk) v(fbclk) v(clkout) v(vctrl) i(vdd) v(xcore.xlpf.zero)
.tran 1p 3.430000e-08 0 2.000e-12 uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata closed.dat v(refclk) v(fbclk) v(clkout) v(vctrl) i(vdd) v(xcore.xlpf.zero)
echo blendt run end
.endc
.end
