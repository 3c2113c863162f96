pump bench idle leakage
.param vdd=0.7
.param res_scale=1.0
.param cap_scale=1.0
.param wire_cap=0.1f

.include "<run>/cells.spice"
.param vctrl=0.35 upon=0 dnon=0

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
vup upsource 0 {vdd*upon}
rup upsource up 1k
vupb upbsource 0 {vdd*(1-upon)}
rupb upbsource upb 1k
vdn dnsource 0 {vdd*dnon}
rdn dnsource dn 1k
vdnb dnbsource 0 {vdd*(1-dnon)}
rdnb dnbsource dnb 1k
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 {vctrl}

.control
alterparam vctrl=0.27
alterparam upon=1
alterparam dnon=0
reset
option temp=125
op
let up0v27_vdd = v(vdd)
print up0v27_vdd
let up0v27_up_source_vds = v(xc.nodep) - v(xc.npc)
print up0v27_up_source_vds
alterparam vctrl=0.35
alterparam upon=0
alterparam dnon=1
reset
option temp=125
op
let dn0v35_unit0_gm = @n.xc.n47[gm]
print dn0v35_unit0_gm
echo blendt run end
.endc
.end
