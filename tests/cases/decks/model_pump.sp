model bench pump currents
.include <run>/header.spice
.include <run>/cells.spice
.param vout=0.35 upon=0 dnon=0 tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0

vdd vdd 0 {vdd}
vpdn pdn 0 0
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
ven en 0 {vdd}
vt0 dt0 0 {vdd*tb0}
rt0 dt0 t0 1k
vt1 dt1 0 {vdd*tb1}
rt1 dt1 t1 1k
vt2 dt2 0 {vdd*tb2}
rt2 dt2 t2 1k
vt3 dt3 0 {vdd*tb3}
rt3 dt3 t3 1k
vt4 dt4 0 {vdd*tb4}
rt4 dt4 t4 1k
vt5 dt5 0 {vdd*tb5}
rt5 dt5 t5 1k
vup  up  0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn  dn  0 {vdd*dnon}
vdnb dnb 0 {vdd*(1-dnon)}
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 {vout}

.control
alterparam vout=0.35
alterparam upon=1
alterparam dnon=0
alterparam tb0=0
alterparam tb1=0
alterparam tb2=0
alterparam tb3=0
alterparam tb4=0
alterparam tb5=1
reset
op
let iup00 = i(vout)
print iup00
alterparam vout=0.35
alterparam upon=0
alterparam dnon=1
alterparam tb0=0
alterparam tb1=0
alterparam tb2=0
alterparam tb3=0
alterparam tb4=0
alterparam tb5=1
reset
op
let idn00 = i(vout)
print idn00
alterparam vout=0.3
alterparam upon=1
alterparam dnon=0
alterparam tb0=1
alterparam tb1=0
alterparam tb2=1
alterparam tb3=0
alterparam tb4=0
alterparam tb5=0
reset
op
let iup01 = i(vout)
print iup01
echo blendt run end
.endc
.end
