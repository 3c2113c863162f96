pump bench trim code 40 at 0.35 V
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=0.1f

.include "<run>/cells.spice"

vdd vdd 0 {vdd}
vpdn pdnsource 0 0
rpdn pdnsource pdn 1k
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
ven ensource 0 {vdd}
ren ensource en 1k
vt0 t0source 0 0
rt0 t0source t0 1k
vt1 t1source 0 0
rt1 t1source t1 1k
vt2 t2source 0 0
rt2 t2source t2 1k
vt3 t3source 0 {vdd}
rt3 t3source t3 1k
vt4 t4source 0 0
rt4 t4source t4 1k
vt5 t5source 0 {vdd}
rt5 t5source t5 1k
vref refsource 0 pwl(0.000000e+00 0 4.000000e-10 0 4.150000e-10 {vdd} 7.000000e-10 {vdd} 7.150000e-10 0 1.200000e-09 0 1.215000e-09 {vdd} 1.500000e-09 {vdd} 1.515000e-09 0)
rref refsource refin 1k
xrefbuf vdd 0 refin ref refbuf
vfb fbsource 0 pwl(0.000000e+00 0 4.000000e-10 0 4.150000e-10 {vdd} 7.000000e-10 {vdd} 7.150000e-10 0 1.000000e-09 0 1.015000e-09 {vdd} 1.300000e-09 {vdd} 1.315000e-09 0)
rfb fbsource fbin 1k
xfbbuf vdd 0 fbin fb refbuf
vlong longsource 0 0
rlong longsource long 1k
xpfd vdd 0 ref fb long up upb dn dnb pfd
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 0.35

* The operating point with the detector converges only when given the pump's
* own operating point (pump off) as a start, and with 1 GOhm on every node,
* because the detector's reset node floats at DC and the decoupling devices
* leave the matrix singular at ff. The shunts move no current by over 1 nA.
.ic v(xc.na)=0.3
.options method=trap rshunt=1e9
.tran 1p 1.230250e-09 0 1.000e-12
.control
set wr_singlescale
set wr_vecnames
save i(vout) v(up) v(dn) v(xc.upbg) v(xc.upx) v(xc.dng) v(xc.dnx) @n.xc.n17[ids] @n.xc.n18[ids]
run
wrdata code40_0v35.txt i(vout) v(up) v(dn) v(xc.upbg) v(xc.upx) v(xc.dng) v(xc.dnx) @n.xc.n17[ids] @n.xc.n18[ids]
echo blendt run end
.endc
.end
