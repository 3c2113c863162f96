pump bench idle operating point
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
vt3 t3source 0 0
rt3 t3source t3 1k
vt4 t4source 0 0
rt4 t4source t4 1k
vt5 t5source 0 {vdd}
rt5 t5source t5 1k
vup upsource 0 0
rup upsource up 1k
vupb upbsource 0 {vdd}
rupb upbsource upb 1k
vdn dnsource 0 0
rdn dnsource dn 1k
vdnb dnbsource 0 {vdd}
rdnb dnbsource dnb 1k
xc vdd 0 up upb dn dnb en t0 t1 t2 t3 t4 t5 nbias ncas pbias pcas out cp
vout out 0 0.43

.control
op
print all
echo blendt run end
.endc
.end
