pump bench arbiter offset
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=0.1f

.include "seed03/cells.spice"

vdd vdd 0 {vdd}
vref refsource 0 pwl(0.000000e+00 0 4.200000e-10 0 4.350000e-10 {vdd} 7.200000e-10 {vdd} 7.350000e-10 0 9.000000e-10 0 9.150000e-10 {vdd} 1.200000e-09 {vdd} 1.215000e-09 0 1.407500e-09 0 1.422500e-09 {vdd} 1.707500e-09 {vdd} 1.722500e-09 0 1.906500e-09 0 1.921500e-09 {vdd} 2.206500e-09 {vdd} 2.221500e-09 0 2.405500e-09 0 2.420500e-09 {vdd} 2.705500e-09 {vdd} 2.720500e-09 0 2.904500e-09 0 2.919500e-09 {vdd} 3.204500e-09 {vdd} 3.219500e-09 0 3.403500e-09 0 3.418500e-09 {vdd} 3.703500e-09 {vdd} 3.718500e-09 0 3.902500e-09 0 3.917500e-09 {vdd} 4.202500e-09 {vdd} 4.217500e-09 0 4.401500e-09 0 4.416500e-09 {vdd} 4.701500e-09 {vdd} 4.716500e-09 0 4.900500e-09 0 4.915500e-09 {vdd} 5.200500e-09 {vdd} 5.215500e-09 0 5.400000e-09 0 5.415000e-09 {vdd} 5.700000e-09 {vdd} 5.715000e-09 0 5.900000e-09 0 5.915000e-09 {vdd} 6.200000e-09 {vdd} 6.215000e-09 0 6.400000e-09 0 6.415000e-09 {vdd} 6.700000e-09 {vdd} 6.715000e-09 0 6.900000e-09 0 6.915000e-09 {vdd} 7.200000e-09 {vdd} 7.215000e-09 0 7.400000e-09 0 7.415000e-09 {vdd} 7.700000e-09 {vdd} 7.715000e-09 0 7.900000e-09 0 7.915000e-09 {vdd} 8.200000e-09 {vdd} 8.215000e-09 0 8.400000e-09 0 8.415000e-09 {vdd} 8.700000e-09 {vdd} 8.715000e-09 0 8.900000e-09 0 8.915000e-09 {vdd} 9.200000e-09 {vdd} 9.215000e-09 0)
rref refsource refin 1k
xrefbuf vdd 0 refin ref refbuf
vfb fbsource 0 pwl(0.000000e+00 0 4.000000e-10 0 4.150000e-10 {vdd} 7.000000e-10 {vdd} 7.150000e-10 0 9.200000e-10 0 9.350000e-10 {vdd} 1.220000e-09 {vdd} 1.235000e-09 0 1.400000e-09 0 1.415000e-09 {vdd} 1.700000e-09 {vdd} 1.715000e-09 0 1.900000e-09 0 1.915000e-09 {vdd} 2.200000e-09 {vdd} 2.215000e-09 0 2.400000e-09 0 2.415000e-09 {vdd} 2.700000e-09 {vdd} 2.715000e-09 0 2.900000e-09 0 2.915000e-09 {vdd} 3.200000e-09 {vdd} 3.215000e-09 0 3.400000e-09 0 3.415000e-09 {vdd} 3.700000e-09 {vdd} 3.715000e-09 0 3.900000e-09 0 3.915000e-09 {vdd} 4.200000e-09 {vdd} 4.215000e-09 0 4.400000e-09 0 4.415000e-09 {vdd} 4.700000e-09 {vdd} 4.715000e-09 0 4.900000e-09 0 4.915000e-09 {vdd} 5.200000e-09 {vdd} 5.215000e-09 0 5.400500e-09 0 5.415500e-09 {vdd} 5.700500e-09 {vdd} 5.715500e-09 0 5.901500e-09 0 5.916500e-09 {vdd} 6.201500e-09 {vdd} 6.216500e-09 0 6.402500e-09 0 6.417500e-09 {vdd} 6.702500e-09 {vdd} 6.717500e-09 0 6.903500e-09 0 6.918500e-09 {vdd} 7.203500e-09 {vdd} 7.218500e-09 0 7.404500e-09 0 7.419500e-09 {vdd} 7.704500e-09 {vdd} 7.719500e-09 0 7.905500e-09 0 7.920500e-09 {vdd} 8.205500e-09 {vdd} 8.220500e-09 0 8.406500e-09 0 8.421500e-09 {vdd} 8.706500e-09 {vdd} 8.721500e-09 0 8.907500e-09 0 8.922500e-09 {vdd} 9.207500e-09 {vdd} 9.222500e-09 0)
rfb fbsource fbin 1k
xfbbuf vdd 0 fbin fb refbuf
vlong longsource 0 0
rlong longsource long 1k
xpfd vdd 0 ref fb long up upb dn dnb pfd
cup  up  0 1f
cupb upb 0 1f
cdn  dn  0 1f
cdnb dnb 0 1f
xarbiter vdd 0 ref fb late arbiter
nclkn clkb ref 0 0 nmos_rvt l=20n nfin=2
nclkp clkb ref vdd vdd pmos_rvt l=20n nfin=2
ndn   db   late 0 0 nmos_rvt l=20n nfin=3
ndp   db   late vdd vdd pmos_rvt l=20n nfin=3
cw1 late 0 {wire_cap}
cw2 clkb 0 {wire_cap}
cw3 db   0 {wire_cap}

* The arbiter's latch has no unique operating point, so the run starts from 0 V
* and its first pairs only settle the cells.
.options method=trap
.tran 2.000e-12 9.400500e-09 0 2.000e-12 uic
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(late)
run
wrdata arbiter.txt v(ref) v(late)
echo blendt run end
.endc
.end
