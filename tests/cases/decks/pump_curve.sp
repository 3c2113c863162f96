pump bench trim curve
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=0.1f

.include "seed03/cells.spice"

vdd vdd 0 {vdd}
* the code as a voltage, decoded into the six trim pins
vcode code 0 0
vpdn pdnsource 0 0
rpdn pdnsource pdn 1k
xb vdd 0 pdn nbias ncas pbias pcas rbias vhalf bias
ven ensource 0 {vdd}
ren ensource en 1k
bt0 t0source 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
rt0 t0source t0 1k
bt1 t1source 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
rt1 t1source t1 1k
bt2 t2source 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
rt2 t2source t2 1k
bt3 t3source 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
rt3 t3source t3 1k
bt4 t4source 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
rt4 t4source t4 1k
bt5 t5source 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
rt5 t5source t5 1k
vup upsource 0 0
rup upsource up 1k
vupb upbsource 0 {vdd}
rupb upbsource upb 1k
vdn dnsource 0 {vdd}
rdn dnsource dn 1k
vdnb dnbsource 0 0
rdnb dnbsource dnb 1k
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 0.35

* The sweep stopped at a two-bit step (code 13 to 14, seed 2, ff) with no
* operating point; the seed runs' 1 GOhm shunts carry it through. With the
* bias's start-up leg it stopped at code 24 of the same seed, and VHALF's
* start and more iterations a step carry it.
.options rshunt=1e9 itl2=200
.nodeset v(vhalf)={vdd/2}

.control
save @n.xc.n18[ids]
dc vcode 0 63 1
let idn = @n.xc.n18[ids]
print idn
echo blendt run end
.endc
.end
