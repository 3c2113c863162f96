model bench pump current
.include <run>/header.spice
.include <run>/cells.spice

vdd vdd 0 {vdd}
vpdn pdn 0 0
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
ven en 0 {vdd}
vt0 dt0 0 {vdd}
rt0 dt0 t0 1k
vt1 dt1 0 0
rt1 dt1 t1 1k
vt2 dt2 0 {vdd}
rt2 dt2 t2 1k
vt3 dt3 0 0
rt3 dt3 t3 1k
vt4 dt4 0 0
rt4 dt4 t4 1k
vt5 dt5 0 0
rt5 dt5 t5 1k
vup  up  0 {vdd}
vupb upb 0 0
vdn  dn  0 0
vdnb dnb 0 {vdd}
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 0.350000

* Every operating point starts from a singular matrix at the MOS capacitors'
* inner nodes and falls back on gmin stepping, which from 0 V lost points and
* settled up to 0.6% off at the corners and crossings, so a nearby solution
* is given as its start.
.nodeset v(pbias)=0.410000 v(xc.nip)=0.310000
* 1 GOhm on every node, as in the pump bench's trim sweep and seed runs: a
* shunt draws under 1 nA, and it carries points that stopped without it.
.options rshunt=1e9
.control
op
let current = i(vout)
print current
print all
echo blendt run end
.endc
.end
