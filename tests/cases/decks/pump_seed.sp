pump bench seed 3 code32_0v35
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=0.1f

.include "seed03/cells.spice"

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
vt3 t3source 0 0
rt3 t3source t3 1k
vt4 t4source 0 0
rt4 t4source t4 1k
vt5 t5source 0 {vdd}
rt5 t5source t5 1k
vref refsource 0 pwl(0.000000e+00 0 4.000000e-10 0 4.150000e-10 {vdd} 7.000000e-10 {vdd} 7.150000e-10 0 1.900000e-09 0 1.915000e-09 {vdd} 2.200000e-09 {vdd} 2.215000e-09 0 3.600000e-09 0 3.615000e-09 {vdd} 3.900000e-09 {vdd} 3.915000e-09 0 4.900000e-09 0 4.915000e-09 {vdd} 5.200000e-09 {vdd} 5.215000e-09 0 6.700000e-09 0 6.715000e-09 {vdd} 7.000000e-09 {vdd} 7.015000e-09 0)
rref refsource refin 1k
xrefbuf vdd 0 refin ref refbuf
vfb fbsource 0 pwl(0.000000e+00 0 4.000000e-10 0 4.150000e-10 {vdd} 7.000000e-10 {vdd} 7.150000e-10 0 2.100000e-09 0 2.115000e-09 {vdd} 2.400000e-09 {vdd} 2.415000e-09 0 3.400000e-09 0 3.415000e-09 {vdd} 3.700000e-09 {vdd} 3.715000e-09 0 4.900000e-09 0 4.915000e-09 {vdd} 5.200000e-09 {vdd} 5.215000e-09 0 6.701500e-09 0 6.716500e-09 {vdd} 7.001500e-09 {vdd} 7.016500e-09 0)
rfb fbsource fbin 1k
xfbbuf vdd 0 fbin fb refbuf
vlong longsource 0 pwl(0.000000e+00 0 6.350000e-09 0 6.365000e-09 {vdd})
rlong longsource long 1k
xpfd vdd 0 ref fb long up upb dn dnb pfd
xarbiter vdd 0 ref fb late arbiter
nclkn clkb ref 0 0 nmos_rvt l=20n nfin=2
nclkp clkb ref vdd vdd pmos_rvt l=20n nfin=2
ndn   db   late 0 0 nmos_rvt l=20n nfin=3
ndp   db   late vdd vdd pmos_rvt l=20n nfin=3
cw1 late 0 {wire_cap}
cw2 clkb 0 {wire_cap}
cw3 db   0 {wire_cap}
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 0.35

.ic v(xc.na)=0.3
.options method=trap rshunt=1e9
.tran 1p 8.900500e-09 0 2.000e-12
.control
set wr_singlescale
set wr_vecnames
save i(vout) @n.xc.n17[ids] @n.xc.n18[ids]
run
wrdata code32_0v35.txt i(vout) @n.xc.n17[ids] @n.xc.n18[ids]
echo blendt run end
.endc
.end
